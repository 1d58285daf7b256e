LAYOUT_SCRIPT := layout/residue_stage.tcl
LAYOUT_BUILD  := build/layout
LAYOUT_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

# MAGIC LAYOUT
layout: $(LAYOUT_BUILD)/array.gds

$(LAYOUT_BUILD)/array.gds: $(LAYOUT_SCRIPT)
	@mkdir -p $(LAYOUT_BUILD)
	LAYOUT_OUT=$(LAYOUT_BUILD) magic -dnull -noconsole -rcfile $(LAYOUT_RC) $(LAYOUT_SCRIPT) \
	  > $(LAYOUT_BUILD)/magic.log 2>&1 || { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }
