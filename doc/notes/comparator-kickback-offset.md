# Comparator offset from unequal kickback

## What failed

With both pre-amplifier stages coupled directly, a sweep of the held difference over 16 mismatch samples left a residual offset of 0.36 mV sigma at tt and 1.35 mV at worst at ff_hot, against the 1 mV target. Removing the mismatch of the latch alone barely changed the worst sample; removing that of the pre-amplifier removed most of it.

## Cause

The output offset storage held up to 160 mV of pre-amplifier offset between the two storage capacitors. The latch inputs float on those capacitors, and at each latch edge they are kicked down by about 180 mV. With the two pre-amplifier outputs at different levels the kick fell unequally on the two inputs, by several millivolts, and this part is not stored.

## Fix

Stage 2 now sees stage 1 through 400 fF coupling capacitors, and its inputs are set to a copy of the stage 1 output level during auto-zero, so stage 1's offset is stored there. The latch inputs then carry only stage 2's offset, and the worst sample at ff_hot falls from 1.35 mV to 0.3 mV. The remaining offset is mostly the latch input pair's, divided by the pre-amplifier gain of about 14.
