# ------------------------------------------------------------------------
# flow.mk   stock OpenROAD flow of gustiq_cal
# ------------------------------------------------------------------------

FLOW_BUILD = build/flow

.PHONY: flow

# the sign-off command bench, run outside sign-off
flow:
	rm -rf $(FLOW_BUILD)
	mkdir -p $(FLOW_BUILD)
	SIGNOFF_DIR=$(FLOW_BUILD) bash flow/run.sh > $(FLOW_BUILD)/figures.txt
	cat $(FLOW_BUILD)/figures.txt
