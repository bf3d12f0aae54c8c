#----------------------------------------------------------------------
# flow.mk  Stock OpenROAD flow of the SAR logic
#----------------------------------------------------------------------

FLOW_OUT := build/flow

.PHONY: flow

flow:
	tclsh flow/sar_logic.tcl $(FLOW_OUT)
