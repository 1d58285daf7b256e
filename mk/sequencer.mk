SEQUENCER_RTL     := rtl/sequencer.sv
SEQUENCER_BUILD   := build/sequencer
SEQUENCER_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER_LIBERTY := $(SEQUENCER_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_CELLS   := $(SEQUENCER_STDCELL)/spice/sg13g2_stdcell.spice

.PHONY: sequencer-cosim sequencer-cells

# ICARUS VIEW FOR D_COSIM
sequencer-cosim: $(SEQUENCER_BUILD)/sequencer.vvp

$(SEQUENCER_BUILD)/sequencer.vvp: $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# STANDARD-CELL VIEW
sequencer-cells: $(SEQUENCER_BUILD)/sequencer_cells.spice

$(SEQUENCER_BUILD)/sequencer_netlist.v: $(SEQUENCER_RTL) scripts/sequencer_synth.tcl
	@mkdir -p $(@D)
	SEQUENCER_RTL=$< SEQUENCER_LIBERTY=$(SEQUENCER_LIBERTY) SEQUENCER_NETLIST=$@ \
	SEQUENCER_STAT=$(SEQUENCER_BUILD)/sequencer_stat.txt \
	yosys -q -l $(SEQUENCER_BUILD)/synth.log -c scripts/sequencer_synth.tcl

$(SEQUENCER_BUILD)/sequencer_cells.spice: $(SEQUENCER_BUILD)/sequencer_netlist.v scripts/netlist_to_spice.tcl
	tclsh scripts/netlist_to_spice.tcl $< $(SEQUENCER_CELLS) $@
