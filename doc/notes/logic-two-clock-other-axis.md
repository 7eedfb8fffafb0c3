# Estimate of the latched axis shown during the other axis's probe pair

## What failed

In the first version of the two-clock search, I walked away from its optimum. A short Icarus run with a behavioural square-law comparator (optimum I 6, Q -18, not kept) moved I from 8 to 16 on its second decision, and the search ended with I at 7 and Q at -19 after 49 clocks.

## Cause

While both axes run, the latch of one axis falls in the probe A clock of the other, and its decision is taken at the edge into that axis's probe B clock. The new estimate went straight to the code outputs, so the two probes of a pair saw different codes on the latched axis. In the failing case Q moved from 0 to -8 between I's probes at 1 and 15, and the pair compared 349 against 181 LSB squared instead of 349 against 405.

## Fix

The latched axis keeps showing the estimate that its last probe pair used until its own next probe A clock, which shows the new estimate less 7. The logic bench checks that the other axis's code is equal in probe A and probe B of every pair. With the fix, and the stopping rule of the final logic, the same Icarus run ended at I 5, Q -18 after 15 decisions and 44 clocks.
