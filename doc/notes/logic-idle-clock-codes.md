# Codes changed in the idle latch clock

## What failed

The first logic bench run of the two-clock search failed 30 of its 62 cases with one sequence error each, all of the same kind. In interior_i6_q-18, for example, clock 37 showed I at 7 where probe B had shown 6.

## Cause

Once an axis stops, the clock after probe B carries the latch alone and its codes must stay as in probe B. The stopped axis had its last decision taken at the edge into that probe B clock, and the idle clock showed its new estimate.

## Fix

The idle clock repeats the code registers unchanged. The hold capacitors are not tracking in that clock, so the old codes changed no decision, but the unchanged codes keep the detector path quiet while it latches.
