#----------------------------------------------------------------------
# Makefile  Build, test and sign off espsar
#----------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/espsar.toml
BLOCKS  := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := cells/cdac.spice cells/cdac_driver.spice cells/buffers.spice benches/weights.sp \
            benches/power_blocks.sp

.PHONY: all build netlists test check ramp ramp-long sine crossings power-blocks clean

all: build ramp

#--- Build ---------------------------------------------------------------

build: netlists logic build/gds/cdac.gds

netlists: $(NETLISTS)

cells/%.spice: cells/%.tcl
	tclsh $<

benches/%.sp: benches/%.tcl
	tclsh $<

benches/power_blocks.sp: benches/power.sp cells/espsar.spice

include rtl/logic.mk
include flow/flow.mk
include layout/layout.mk
include benches/crossings.mk

#--- Runs -------------------------------------------------------------------

# The analog power at tt split by block, for the README; outside CI.
power-blocks: build
	$(SIGNOFF) sim benches/frontend.toml power_blocks --corner tt --out build/power_blocks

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

# A coherent sine of 64 conversions, 2.42 MHz at 1.6 Vpp, on transistors
# at each corner, in slices of SINE_SLICE conversions that each continue
# the same record after their own warm-up frame. One job a corner runs
# only the block decks for the model, which then converts the same
# sampled inputs with its noise off. Not part of CI.
SINE_CORNERS ?= tt ss_hot ss_cold ff_cold
SINE_JOBS    ?= 2
SINE_SLICE   ?= 8
SINE_TONE    ?= 31

sine: build
	@for corner in $(SINE_CORNERS); do \
	  rm -rf build/sine/$$corner; mkdir -p build/sine/$$corner; \
	  echo $$corner parameters 0 0; \
	  for start in $$(seq 0 $(SINE_SLICE) 63); do \
	    echo $$corner slice_$$start $$start $$((64 - start < $(SINE_SLICE) ? 64 - start : $(SINE_SLICE))); \
	  done; \
	done | \
	xargs -P $(SINE_JOBS) -L 1 sh -c '\
	  $(SIGNOFF) sim $(CONFIG) ramp -D tone=$(SINE_TONE) -D start=$$2 -D frames=$$3 --corner $$0 --samples 0 -j 1 \
	    --out build/sine/$$0/$$1 > build/sine/$$0/$$1.log 2>&1; \
	  grep -q "^cpu_s = " build/sine/$$0/$$1/spec/ramp/$$0/command.log 2>/dev/null || \
	    { cat build/sine/$$0/$$1.log; echo "sine: $$1 at $$0 did not run"; exit 1; }'
	@for corner in $(SINE_CORNERS); do \
	  echo "--- $$corner"; \
	  $(PYTHON) -m measure.sine --out build/sine/$$corner/model build/sine/$$corner/*/spec/ramp/$$corner/command.log \
	    > build/sine/$$corner/summary.txt 2>&1; status=$$?; \
	  cat build/sine/$$corner/summary.txt; [ $$status -eq 0 ] || exit 1; \
	done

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

# On six cores or more the converter's sign-off takes all but two, and the
# tests and the block sign-offs run one after another on the other two.
# Running them all at full width starves the converter's ramps past their
# time-out. On fewer cores everything runs in turn. Each log is printed
# whole at the end, and any one failing fails the rule.
check: build logic-smoke
	@mkdir -p build; rm -f build/*.status; \
	cores=$$(nproc); side=2; main=$$((cores - side)); \
	[ $$cores -ge 6 ] || { side=$$cores; main=$$cores; }; \
	run() { log=$$1; shift; "$$@" > build/$$log.log 2>&1; echo $$? > build/$$log.status; }; \
	blocks() { \
	  run tests $(PYTHON) -m pytest -q tests; \
	  for config in $(BLOCKS); do \
	    run signoff_$$(basename $$config .toml) $(SIGNOFF) run -j $$side $$config; \
	  done; }; \
	if [ $$cores -ge 6 ]; then \
	  run signoff_espsar $(SIGNOFF) run -j $$main $(CONFIG) & blocks & wait; \
	else \
	  blocks; run signoff_espsar $(SIGNOFF) run -j $$main $(CONFIG); \
	fi; \
	status=0; \
	echo "$(PYTHON) -m pytest -q tests"; cat build/tests.log; \
	[ "$$(cat build/tests.status 2>/dev/null)" = 0 ] || status=1; \
	for config in $(CONFIG) $(BLOCKS); do \
	  log=signoff_$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/$$log.log; \
	  [ "$$(cat build/$$log.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
