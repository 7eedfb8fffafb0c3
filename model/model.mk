# ------------------------------------------------------------------------
# model.mk   envelope model, its parameters and its cases
# ------------------------------------------------------------------------

MODEL_BUILD   = build/model
MODEL_CORNERS = tt ss_cold ss_hot ff_hot

.PHONY: model model-params model-quick model-r5

# OSDI image of the envelope model
model: $(MODEL_BUILD)/gustiq.osdi

$(MODEL_BUILD)/gustiq.osdi: model/gustiq.va
	mkdir -p $(MODEL_BUILD)
	openvaf model/gustiq.va -o $@

# Nominal parameters of every corner from the model bench's block runs,
# one corner at a time, kept in model/params for the quick runs
model-params: model
	rm -rf $(MODEL_BUILD)/params_run
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/gustiq.toml model --corner $$corner --samples 0 \
	    --out $(MODEL_BUILD)/params_run/$$corner -j 1 || exit 1; \
	  python3 model/cases.py store $$corner \
	    $(MODEL_BUILD)/params_run/$$corner/spec/model/$$corner || exit 1; \
	done

# gustiq_cal against the model at every corner from model/params
model-quick: model
	python3 model/cases.py quick

# ss_hot with the comparator threshold at the detector row's edge, +0.5 LSB
# of DNL at the MSB and the leakage swept over the usable range
model-r5: model
	python3 model/cases.py r5
