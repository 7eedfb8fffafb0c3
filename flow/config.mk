# ------------------------------------------------------------------------
# config.mk   ORFS configuration of gustiq_cal on sky130hd
# ------------------------------------------------------------------------

export DESIGN_NAME     = gustiq_cal
export DESIGN_NICKNAME = gustiq_cal
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(GUSTIQ_ROOT)/rtl/gustiq_cal.sv
export SDC_FILE           = $(GUSTIQ_ROOT)/flow/gustiq_cal.sdc

# ------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# ------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------
# The flow repairs only its loaded corners, so both extremes are given.
# ss at 1.60 V and 100 C covers the supply floor of 1.62 V and 85 C, and
# ff at 1.95 V and -40 C the top of 1.98 V and -30 C.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------
# Repair margins
# ------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5
