# Optimum at 23 LSB returned as a code at the clamp

## What failed

With an axis stopping after one reversal at 1 LSB, the first logic bench run of the new search ended 8 cases with a code at the clamp and cal_fail 1 where 0 was expected: the seven cases with an optimum at +-23 LSB on one or both axes, and leak_r33_a225 (optimum -23.33, -23.33).

## Cause

The estimate at which the stopping decision is made and the one it points to lie 1 LSB apart with the optimum between them. The search had kept the move of the stopping decision, so it ended on either side of the optimum depending on the direction from which the last step arrived. An optimum of 23 LSB could end at 24 and raise cal_fail, which takes away the last LSB of the covered range.

## Fix

A stopping decision moves the estimate only towards zero. The error stays within 1 LSB, and an optimum inside the clamp now ends inside it. All 8 cases pass in the logic bench. A move that the clamp blocks still stops the axis at the clamp with cal_fail.
