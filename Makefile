SIGNOFF ?= signoff
CONFIG := signoff/adc.toml
BENCH ?= codes
CORNER ?= tt

.PHONY: all build demo sim unit signoff test clean flow

all: build

include mk/sequencer.mk
include mk/sweeps.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk

# VIEWS
build: sequencer-cosim sequencer-cells

# EIGHT CODES AT TYPICAL
# The transistor-level converter takes 6 to 10 minutes on one core for
# its nine conversions, depending on the machine's load, and the model's
# block decks about one minute more. The views are
# built first, quietly; their output and signoff's own report go to the
# log only.
demo:
	@echo "Converting a zero input and eight inputs from -95% to +95% of full scale"
	@echo "with the transistor-level converter at the typical corner and 24 MHz,"
	@echo "and the same inputs with the model. This takes 7 to 11 minutes, the"
	@echo "layout and its extraction included;"
	@echo "the log is build/demo.log."
	@mkdir -p build
	@$(MAKE) --no-print-directory -s build > build/demo.log 2>&1 || \
	  { tail -5 build/demo.log; exit 1; }
	@$(SIGNOFF) sim $(CONFIG) codes --corner tt --at fclk=24e6 --out build/demo >> build/demo.log 2>&1 || \
	  { tail -5 build/demo.log; exit 1; }
	@tclsh scripts/demo.tcl build/demo

# ONE BENCH AT ONE CORNER
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# OWN MEASUREMENT SCRIPTS
unit:
	tclsh tests/all.tcl

# EVERY CONFIGURATION, WHOLE
# The configurations run side by side, the residue stage's on three cores
# beside the converter's long whole-converter runs, each into its own log,
# and the logs are printed in turn when both have ended. A configuration
# that fails stops the target only after the pending list has been printed,
# so that the log always shows what is open.
SIGNOFF_CORES_residue_stage := 3

signoff: build
	@mkdir -p build/logs; \
	configs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); configs="$$configs $$name"; \
	  rm -f build/logs/signoff-$$name.rc; \
	  cores=$$(case $$name in residue_stage) echo "-j $(SIGNOFF_CORES_residue_stage)" ;; esac); \
	  ( $(SIGNOFF) run $$config $$cores > build/logs/signoff-$$name.log 2>&1; \
	    echo $$? > build/logs/signoff-$$name.rc ) & \
	done; \
	wait; \
	status=0; \
	for name in $$configs; do \
	  cat build/logs/signoff-$$name.log; \
	  rc=$$(cat build/logs/signoff-$$name.rc 2>/dev/null || echo missing); \
	  [ "$$rc" = 0 ] || { echo "signoff run signoff/$$name.toml ended with status $$rc"; status=1; }; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
