#----------------------------------------------------------------------
# layout.mk  Drawn capacitor array and its picture
#----------------------------------------------------------------------

MAGIC      ?= magic
KLAYOUT    ?= klayout
MAGIC_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/gds/cdac.gds

.PHONY: layout layout-picture layout-fill

layout: $(LAYOUT_GDS)

# The plate sizes are read from the netlist, so the GDS follows it.
$(LAYOUT_GDS): layout/cdac.tcl cells/cdac.spice
	rm -f $@
	mkdir -p build/gds build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	  $(abspath layout/cdac.tcl) > magic.log 2>&1 < /dev/null || { cat magic.log; exit 1; }
	@test -f $@ || { cat build/layout/magic.log; echo "layout: no $@"; exit 1; }
	@grep '^cdac layout' build/layout/magic.log

#----------------------------------------------------------------------
# Picture
#----------------------------------------------------------------------

layout-picture: $(LAYOUT_GDS)
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$(LAYOUT_GDS) -rd png=doc/cdac_layout.png

#----------------------------------------------------------------------
# Fill
#----------------------------------------------------------------------

# The kit's filler on a copy of the array, with and without its fill
# block, each extracted and held against the plain extraction
layout-fill: $(LAYOUT_GDS)
	$(PYTHON) layout/fill_check.py --unblocked --out build/fill | tee build/fill.txt
