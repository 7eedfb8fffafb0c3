# Caldac LSB low with a wide reference diode

## What failed

The first caldac drew its reference diode as one device of w=13.9, which is 20/3.6 times the unit width of 2.5 at the same length. Fed with an ideal 20 uA, the units carried 3.18 uA each, 12 % under the 3.6 uA LSB.

## Cause

The wide device falls in another width bin of the nfet_01v8 model than the unit. The bins are fitted separately, so the mirror ratio is not the width ratio.

## Fix

The reference diode is five devices of the unit's length in the unit's width bin (w=4.63 against the unit's w=4, both between 3 and 5 um). The width was then set by simulation for a 3.6 uA unit at tt with the bias block in place.
