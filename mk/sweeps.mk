# CROSSINGS AND MISMATCH SWEEPS
# Outside CI. Each run is one signoff sim on one core; make -j sets how many
# run at once. The page is written even when rows fail, and the target then
# fails after it.

SWEEP_JOBS ?= 8
CROSSING_CORNERS := ff_hot_low ss_hot ff_cold ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := settling stability noise startup thresholds phases switches codes
crossing_runs := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))
MISMATCH_RUNS := build/mismatch/tt/codes.log build/mismatch/tt/phases.log build/mismatch/ss_cold/phases.log build/mismatch/ff_hot/phases.log

# Each crossing is run at its own temperature and supply, as in
# sweeps/crossings.toml: rows whose own point is another temperature or
# supply (the 85 C noise, the slow-hot settling) are judged at the crossing,
# so each bench runs once there. Rows with mismatch samples run two, the
# fewest that signoff sim takes.
crossing_at_ff_hot_low := --at temp=85 --at vdd=1.08
crossing_at_ss_hot := --at temp=85 --at vdd=1.08
crossing_at_ff_cold := --at temp=-40 --at vdd=1.32
crossing_at_ss_cold_bcs := --at temp=-40 --at vdd=1.08
crossing_at_ff_hot_wcs := --at temp=85 --at vdd=1.32

CROSSING_NOTE := Each bench ran at each crossing, at the crossing's own temperature and supply (--at temp and vdd), so rows whose own point is another temperature or supply are judged at the crossing. Rows with mismatch samples ran two samples (--samples 2, the fewest that signoff takes). The eight codes ran at 24 MHz.
MISMATCH_NOTE := Rows with samples ran their seeds at the corner named; the nominal rows of the same benches ran beside them. The eight codes ran at 24 MHz.

# signoff sim runs the samples for every bench it is given, so only the
# benches with sampled rows get them.
SAMPLED_BENCHES := thresholds stability
crossing_samples = --samples $(if $(filter $(SAMPLED_BENCHES),$(1)),2,0)

.PHONY: crossings crossing-runs mismatch mismatch-runs

# The eight codes run at 24 MHz only, since the 36 MHz row is CI's.
sweep_at = $(if $(filter codes,$(1)),--at fclk=24e6)

# sweep_run CONFIG, CORES, MORE OPTIONS: one bench at one corner, for a
# target build/SWEEP/CORNER/BENCH.log.
define sweep_run
	@mkdir -p $(dir $@)
	-$(SIGNOFF) sim $(1) $(notdir $*) -j $(2) --corner $(patsubst %/,%,$(dir $*)) \
	  $(call sweep_at,$(notdir $*)) $(3) --out $(basename $@) > $@ 2>&1
endef

crossings: build
	rm -rf build/crossings
	-$(MAKE) -j$(SWEEP_JOBS) crossing-runs
	tclsh scripts/sweep_report.tcl -note "$(CROSSING_NOTE)" "Crossings" sweeps/crossings.toml build/crossings doc/crossings.md \
	  $(patsubst build/crossings/%.log,%,$(crossing_runs))

crossing-runs: $(crossing_runs)

build/crossings/%.log:
	$(call sweep_run,sweeps/crossings.toml,1,$(crossing_at_$(patsubst %/,%,$(dir $*))) $(call crossing_samples,$(notdir $*)))

mismatch: build
	rm -rf build/mismatch
	-$(MAKE) -j4 mismatch-runs
	tclsh scripts/sweep_report.tcl -note "$(MISMATCH_NOTE)" "Mismatch" sweeps/mismatch.toml build/mismatch doc/mismatch.md \
	  $(patsubst build/mismatch/%.log,%,$(MISMATCH_RUNS))

mismatch-runs: $(MISMATCH_RUNS)

build/mismatch/%.log:
	$(call sweep_run,sweeps/mismatch.toml,2,)
