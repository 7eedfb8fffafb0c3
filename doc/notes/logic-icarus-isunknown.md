# Icarus misreads $isunknown on a concatenation

## What failed

The first run of the search bench reported an unknown output at every clock of every case, although each output printed as 0 or 1.

## Cause

Icarus 13 returns 1 for $isunknown of a concatenation of fully known signals. On a plain vector it works as expected.

## Fix

Both benches gather the outputs into one vector (the wrapper's dout, or an assigned vector in the reset bench) and call $isunknown on that. A version of gustiq_cal without the reset of cal_fail now gives reset_unknowns = 94, and the unchanged design gives 0.
