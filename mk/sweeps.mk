# CROSSINGS AND MISMATCH SWEEPS
# Outside CI. Each run is one signoff sim on one core; make -j sets how many
# run at once. The page is written even when rows fail, and the target then
# fails after it.

SWEEP_JOBS ?= 8
CROSSING_CORNERS := ff_hot_low ss_hot ff_cold ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := settling stability noise startup thresholds phases switches codes
crossing_runs := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))
MISMATCH_RUNS := build/mismatch/tt/codes.log build/mismatch/tt/phases.log build/mismatch/ss_cold/phases.log build/mismatch/ff_hot/phases.log

.PHONY: crossings crossing-runs mismatch mismatch-runs

# The eight codes run at 24 MHz only, since the 36 MHz row is CI's.
sweep_at = $(if $(filter codes,$(1)),--at fclk=24e6)

crossings: build
	rm -rf build/crossings
	-$(MAKE) -j$(SWEEP_JOBS) crossing-runs
	tclsh scripts/sweep_report.tcl "Crossings" sweeps/crossings.toml build/crossings doc/crossings.md \
	  $(patsubst build/crossings/%.log,%,$(crossing_runs))

crossing-runs: $(crossing_runs)

build/crossings/%.log:
	@mkdir -p $(dir $@)
	-$(SIGNOFF) sim sweeps/crossings.toml $(notdir $*) -j 1 --corner $(patsubst %/,%,$(dir $*)) \
	  $(call sweep_at,$(notdir $*)) --out build/crossings/$* > $@ 2>&1

mismatch: build
	rm -rf build/mismatch
	-$(MAKE) -j4 mismatch-runs
	tclsh scripts/sweep_report.tcl "Mismatch" sweeps/mismatch.toml build/mismatch doc/mismatch.md \
	  $(patsubst build/mismatch/%.log,%,$(MISMATCH_RUNS))

mismatch-runs: $(MISMATCH_RUNS)

build/mismatch/%.log:
	@mkdir -p $(dir $@)
	-$(SIGNOFF) sim sweeps/mismatch.toml $(notdir $*) -j 2 --corner $(patsubst %/,%,$(dir $*)) \
	  $(call sweep_at,$(notdir $*)) --out build/mismatch/$* > $@ 2>&1
