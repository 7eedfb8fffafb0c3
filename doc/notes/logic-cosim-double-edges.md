# Clock edges counted twice through adc_bridge

## What failed

In the first d_cosim run of gustiq_cal the wait after reset lasted 4 clocks instead of 8, and samp_a, samp_b and the codes changed several times inside one clock.

## Cause

The adc_bridge had in_low at 0.3 vdd and in_high at 0.7 vdd. Between the two it reports an unknown level, so each 100 ps rise of clk reached Icarus as 0 to x and then x to 1. Verilog treats both steps as a rising edge, and every flop advanced twice.

## Fix

The bridge into the logic uses one threshold, in_low = in_high = vdd/2, so no input ever passes through x. With it the cosimulation matches a plain Icarus run of the same stimulus at every 25 ns sample over 6 us.
