SIGNOFF ?= signoff
CONFIG := signoff/adc.toml
BENCH ?= codes
CORNER ?= tt

.PHONY: all build demo sim unit signoff test clean

all: build

include mk/sequencer.mk
include mk/sweeps.mk
include mk/layout.mk

# VIEWS
build: sequencer-cosim sequencer-cells

# EIGHT CODES AT TYPICAL
demo: build
	$(SIGNOFF) sim $(CONFIG) codes --corner tt --at fclk=24e6
	@grep -h -E '^(vin|code)_[0-9]+ =' build/signoff/adc.sim.codes/spec/codes/tt*/run.log

# ONE BENCH AT ONE CORNER
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# OWN MEASUREMENT SCRIPTS
unit:
	tclsh tests/all.tcl

# EVERY CONFIGURATION, WHOLE
# A configuration that fails stops the target only after the pending list
# has been printed, so that the log always shows what is open.
signoff: build
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
