# ------------------------------------------------------------------------
# rtl.mk   build and test rules of the calibration logic
# ------------------------------------------------------------------------

RTL_SOURCES = rtl/gustiq_cal_cosim.sv rtl/gustiq_cal.sv
RTL_BUILD   = build/rtl

.PHONY: rtl test-logic logic-synth

# Icarus image for d_cosim
rtl: $(RTL_BUILD)/gustiq_cal_cosim.vvp

$(RTL_BUILD)/gustiq_cal_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s gustiq_cal_cosim -o $@ $(RTL_SOURCES)

# Yosys must read the core and infer no latch. TMPDIR is short because abc
# hangs under a long one.
logic-synth:
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/gustiq_cal_synth.log \
	  -p 'read_slang rtl/gustiq_cal.sv; synth -top gustiq_cal; select -assert-none t:$$dlatch t:$$_DLATCH*; stat'

# search cases around the envelope model and the reset test, as the
# logic bench runs them in sign-off
LOGIC_BUILD = build/logic

test-logic: logic-synth
	rm -rf $(LOGIC_BUILD)
	mkdir -p $(LOGIC_BUILD)
	SIGNOFF_DIR=$(LOGIC_BUILD) python3 benches/logic.py > $(LOGIC_BUILD)/figures.txt
	cat $(LOGIC_BUILD)/figures.txt
	grep -qx 'failures = 0' $(LOGIC_BUILD)/figures.txt
	grep -qx 'reset_unknowns = 0' $(LOGIC_BUILD)/figures.txt
