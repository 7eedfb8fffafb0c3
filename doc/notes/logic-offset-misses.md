# Listed misses with a 1 LSB comparator offset

## What failed

Two of the 51 search cases fail and are listed in tests/cases/logic_known_misses.txt. With an offset of +1 LSB and the optimum at I = 6, Q = -18, the search ends at I = 4, 2 LSB away against a tolerance of 1.5 LSB. With an offset of -1 LSB and the optimum at -24.9 LSB on both axes, the search ends at -23 on both axes with cal_fail at 0, where 1 is expected.

## Cause

An offset of x LSB moves the point where cmp changes by x LSB on the decided axis. The search then dithers by 1 LSB about that point, so the final error reaches 1 LSB plus the offset. For the second case the apparent optimum lies at -23.9, inside the clamp, so no axis ends at the clamp. The logic cannot tell an offset from a real optimum.

## Fix

None in the logic. The error budget allows 0.2 LSB of offset, and the cases at +-0.2 LSB pass. The comparator has to hold its residual offset within that budget. The two cases stay in the table as listed misses.
