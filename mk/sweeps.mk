# CROSSINGS AND MISMATCH SWEEPS
# Outside CI. Each run is one signoff sim on one core; make -j sets how many
# run at once. The page is written even when rows fail, and the target then
# fails after it.

SWEEP_JOBS ?= 8

# Each crossing's name, temperature and supply come from sweeps/crossings.toml.
CROSSING_POINTS := $(shell tclsh scripts/crossing_points.tcl sweeps/crossings.toml)
ifeq ($(strip $(CROSSING_POINTS)),)
$(error scripts/crossing_points.tcl read no crossing from sweeps/crossings.toml)
endif
CROSSING_CORNERS := $(foreach point,$(CROSSING_POINTS),$(firstword $(subst :, ,$(point))))
# Every bench with corners: the block benches, the whole converter's and the
# model's, so that the page holds every row at every crossing.
CROSSING_BENCHES := settling stability noise startup thresholds phases switches codes overrange current model
crossing_runs := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))
MISMATCH_RUNS := build/mismatch/tt/codes.log build/mismatch/tt/phases.log build/mismatch/ss_cold/phases.log build/mismatch/ff_hot/phases.log

# Each crossing is run at its own temperature and supply: rows whose own
# point is another temperature or supply (the 85 C noise, the slow-hot
# settling) are judged at the crossing, so each bench runs once there. Rows
# with mismatch samples run two, the fewest that signoff sim takes.
crossing_at = $(foreach setting,$(wordlist 2,3,$(subst :, ,$(filter $(1):%,$(CROSSING_POINTS)))),--at $(setting))

# The pages name the commit that the runs were made on. The two pages
# themselves are left out of the check, so that a crossings page just
# written does not mark the mismatch runs of the same tree as uncommitted.
SWEEP_PAGES := doc/crossings.md doc/mismatch.md
SWEEP_COMMIT = $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain --untracked-files=no -- . $(addprefix :!,$(SWEEP_PAGES))), with uncommitted changes)
SWEEP_ON = The runs were made on commit $(SWEEP_COMMIT).

CROSSING_NOTE = $(SWEEP_ON) Each bench ran at each crossing, at the crossing's own temperature and supply (--at temp and vdd), so rows whose own point is another temperature or supply are judged at the crossing. Rows with mismatch samples ran two samples (--samples 2, the fewest that signoff takes). The eight codes ran at 24 MHz.
MISMATCH_NOTE = $(SWEEP_ON) Rows with samples ran their seeds at the corner named; the nominal rows of the same benches ran beside them. The eight codes ran at 24 MHz.

# signoff sim runs the samples for every bench it is given, so only the
# benches with sampled rows get them.
SAMPLED_BENCHES := thresholds stability model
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
	$(call sweep_run,sweeps/crossings.toml,1,$(call crossing_at,$(patsubst %/,%,$(dir $*))) $(call crossing_samples,$(notdir $*)))

mismatch: build
	rm -rf build/mismatch
	-$(MAKE) -j4 mismatch-runs
	tclsh scripts/sweep_report.tcl -note "$(MISMATCH_NOTE)" "Mismatch" sweeps/mismatch.toml build/mismatch doc/mismatch.md \
	  $(patsubst build/mismatch/%.log,%,$(MISMATCH_RUNS))

mismatch-runs: $(MISMATCH_RUNS)

build/mismatch/%.log:
	$(call sweep_run,sweeps/mismatch.toml,2,)
