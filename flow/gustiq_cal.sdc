# ------------------------------------------------------------------------
# gustiq_cal.sdc   20 MHz calibration clock and port budgets
# ------------------------------------------------------------------------

current_design gustiq_cal

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------
# latch rises with the clock edge, cmp is valid 10 ns later and is taken
# at the next rising edge. rst_n comes from outside the modulator.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {cmp rst_n}]
set_input_delay -clock clk -max 10.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0  [get_ports cmp]
set_input_delay -clock clk -max 10.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0  [get_ports rst_n]

# ------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------
# DAC codes and sequencing drive analog blocks through a short wire
set outputs [all_outputs]
set_load 0.02 $outputs
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0  $outputs
