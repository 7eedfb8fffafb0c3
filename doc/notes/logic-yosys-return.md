# Yosys read_verilog rejected a return statement

## What failed

`read_verilog -sv` stopped with a syntax error at the return of the sign and magnitude function of gustiq_cal, while read_slang read the file.

## Cause

The Verilog front end of Yosys 0.69 does not take a return statement with a value. A two-line function with `return v + 1` fails the same way.

## Fix

The function assigns its result to its own name. Both read_slang and read_verilog -sv now read gustiq_cal and synthesise it without latches.
