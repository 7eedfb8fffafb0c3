# Icarus misreads $isunknown on a concatenation

## What failed

The first run of the search bench reported an unknown output at every clock of every case, although each output printed as 0 or 1.

## Cause

Icarus 13 returns 1 for $isunknown of a concatenation of fully known signals. On a plain vector it works as expected.

## Fix

The reset test gathers the outputs into one assigned vector and calls $isunknown on that. In the Icarus reset test with two checks a clock, a version of gustiq_cal without the reset of cal_fail gives reset_unknowns = 186, and the unchanged design gives 0.
