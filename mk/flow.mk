FLOW_BUILD   := build/flow
FLOW_SOURCES := $(wildcard flow/*)

# KIT FLOW FOR THE SEQUENCER
# Each run starts from an empty folder, because the stock flow does not take
# the RTL or the hooks as prerequisites of its own stages.
flow: $(FLOW_BUILD)/flow.done

$(FLOW_BUILD)/flow.done: rtl/sequencer.sv $(FLOW_SOURCES)
	rm -rf $(FLOW_BUILD)
	@mkdir -p $(FLOW_BUILD)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_BUILD) \
	  > $(FLOW_BUILD)/flow.log 2>&1 || { tail -40 $(FLOW_BUILD)/flow.log; exit 1; }
	touch $@
