#----------------------------------------------------------------------
# Makefile  Build, test and sign off espsar
#----------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/espsar.toml

NETLISTS := cells/cdac.spice cells/cdac_driver.spice cells/buffers.spice benches/weights.sp

.PHONY: all build netlists test check ramp ramp-long crossings clean

all: build ramp

#--- Build ---------------------------------------------------------------

build: netlists logic build/gds/cdac.gds

netlists: $(NETLISTS)

cells/%.spice: cells/%.tcl
	tclsh $<

benches/%.sp: benches/%.tcl
	tclsh $<

include rtl/logic.mk
include flow/flow.mk
include layout/layout.mk
include benches/crossings.mk

#--- Runs -------------------------------------------------------------------

# An open row, such as one whose figure is not built yet, makes signoff
# sim exit non-zero, so the rule judges the run by the ramp row itself:
# measured, met or missed, means the conversion ran.
ramp: build
	@$(call ramp_run,tt,8)

# 64 conversions at ss_cold from -0.72 V to +0.72 V, run as eight
# slices of eight, four at a time, because one transient of 64 frames
# outlasts the bench's time limit.
ramp-long: build
	@mkdir -p build/ramp
	@$(PYTHON) -c 'for k in range(8): print(k, -0.72 + 8 * k * 1.44 / 63, -0.72 + (8 * k + 7) * 1.44 / 63)' | \
	xargs -P 4 -L 1 sh -c '\
	  $(SIGNOFF) sim $(CONFIG) ramp -D frames=8 -D low=$$1 -D high=$$2 --corner ss_cold -j 1 \
	    --out build/ramp/long_$$0 > build/ramp/long_$$0.log 2>&1; \
	  grep -q "^row ramp_inl, \(met\|missed\)" build/ramp/long_$$0.log || \
	    { cat build/ramp/long_$$0.log; echo "ramp-long: slice $$0 did not run"; exit 1; }'
	$(PYTHON) -m measure.ramp_long build/ramp/long_*/spec/ramp/ss_cold/command.log | tee build/ramp/long.txt

define ramp_run
mkdir -p build/ramp; \
$(SIGNOFF) sim $(CONFIG) ramp -D frames=$(2) --corner $(1) -j 1 --out build/ramp/$(1)_$(2) > build/ramp/$(1)_$(2).log 2>&1; \
grep -h '^conversion' build/ramp/$(1)_$(2)/spec/ramp/$(1)/command.log 2>/dev/null; \
grep '^row' build/ramp/$(1)_$(2).log; \
grep -q '^row ramp_inl[a-z_]*, \(met\|missed\)' build/ramp/$(1)_$(2).log || \
  { cat build/ramp/$(1)_$(2).log; echo "ramp: no conversion at $(1)"; exit 1; }
endef

test: build logic-smoke
	$(PYTHON) -m pytest -q tests

check: test
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/cdac.toml

clean:
	rm -rf build
