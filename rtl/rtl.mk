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

# search cases and reset test
test-logic: logic-synth
	python3 tests/logic/run_logic.py
