# d_cosim port lists run from the MSB

## What failed

The first d_cosim deck listed the bridge nodes in the order din[0], din[1], din[2] and dout[0] to dout[18]. The logic never left reset: det_en and every code stayed at 0.

## Cause

The Icarus shim of d_cosim maps the first node of a port list to the most significant bit of the vector. The clock therefore reached din[2], the cmp input, and the constant cmp source reached din[0], the clock.

## Fix

The instance lists its nodes from the top bit down: inputs as cmp, rst_n, clk and outputs from cal_fail down to code_i[0]. The snippet for the benches is written that way.
