# Listed misses with a 1 LSB comparator offset

## What failed

Two of the 61 search cases of the logic bench fail and are listed in tests/cases/logic_known_misses.txt. The runs below come from the logic bench (gustiq_cal in Icarus around the envelope model in ngspice, ideal DAC and detector at tt).

| case | optimum I, Q | end I, Q | residual | cal_fail | result |
|---|---|---|---|---|---|
| offset_p1_i6_q-18 | 6, -18 | 5, -18 | 1.00 LSB | 0 | passes |
| offset_m1_i6_q-18 | 6, -18 | 7, -16 | 2.24 LSB | 0 | fails, listed |
| offset_m1_both_m24.9 | -24.9, -24.9 | -23, -23 | 2.69 LSB | 0 (1 expected) | fails, listed |

## Cause

An offset of x LSB moves the point where cmp changes by x LSB on the decided axis. The search then dithers by 1 LSB about that point, so the final error reaches 1 LSB plus the offset. With x = 1 LSB and an optimum on a whole code the decision point falls exactly on a code, and which neighbour the dither ends on is decided by the model's last microvolts. The behavioural comparator of the earlier Icarus bench broke the tie the other way, so there offset_p1_i6_q-18 failed and offset_m1_i6_q-18 passed. For the third case the apparent optimum lies at -23.9, inside the clamp, so no axis ends at the clamp. The logic cannot tell an offset from a real optimum.

## Fix

None in the logic. The error budget allows 0.2 LSB of offset, and the cases at +-0.2 LSB pass. The comparator has to hold its residual offset within that budget. The failing cases stay in the table as listed misses, and offset_p1_i6_q-18 left the list once it passed in the logic bench.
