#----------------------------------------------------------------------
# crossings.mk  Block benches at the crossings of the ranges
#----------------------------------------------------------------------

CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_OUT    ?= build/crossings
CROSSINGS        := ff_hot_low ff_hot_high ss_bcs ff_wcs

CROSSING_BENCHES := comparator comparator_noise settle weights sampler held

#--- Rows that every run must judge --------------------------------------

rows_comparator       := comparator_delay comparator_gain comparator_overdrive comparator_offset comparator_tail
rows_comparator_noise := comparator_noise comparator_load_noise
rows_settle           := msb_settle preamp_settle
rows_weights          := full_scale bridge_weight_error_nominal code512_step input_gain
rows_sampler          := sampler_thd sampler_stress sampler_stress_edge sampler_stress_time sampler_boosted_channel sampler_cascode_track sampler_cascode_hold sampler_group_overlap sampler_drive sampler_gain
rows_held             := held_drift

#--- Runs -------------------------------------------------------------------

# A missed row makes signoff sim exit non-zero, so a run is judged by its
# rows instead. A crash leaves a row unjudged. Mismatch rows are left out
# (--samples 0), and bridge_weight_error_nominal stands in for the bridge row.
# The capacitor array is the extracted layout, as in the sign-off, because
# its schematic carries no wiring and its bridges are sized for the drawn
# Cp1 and Cp2.
crossings: netlists $(LAYOUT_GDS)
	@$(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(call crossing_run,$(corner),$(bench)); )) true
	@status=0; \
	$(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(call crossing_check,$(corner),$(bench)); )) \
	echo "crossings: rows missed or not measured"; \
	grep -h '^row .*, \(missed\|not measured\)' $(CROSSING_LOGS) || echo "  none"; \
	exit $$status

CROSSING_LOGS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(CROSSINGS_OUT)/$(corner)/$(bench).log))

define crossing_run
mkdir -p $(CROSSINGS_OUT)/$(1); \
echo "crossings: $(2) at $(1)"; \
{ echo "started $$(date -u '+%F %T') UTC"; \
  $(SIGNOFF) sim $(CROSSINGS_CONFIG) $(2) --corner $(1) --samples 0 -j 1 --out $(CROSSINGS_OUT)/$(1)/$(2); \
  echo "exit $$?"; \
  echo "finished $$(date -u '+%F %T') UTC"; } > $(CROSSINGS_OUT)/$(1)/$(2).log 2>&1
endef

#--- Checks -----------------------------------------------------------------

define crossing_check
log=$(CROSSINGS_OUT)/$(1)/$(2).log; \
for row in $(rows_$(2)); do \
  grep -q "^row $$row, \(met\|missed\) " $$log || \
    { echo "crossings: $(2) at $(1) has no figure for $$row (see $$log)"; status=1; }; \
done
endef
