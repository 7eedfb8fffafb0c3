# Residual at the detector row's edge (model-r5)

## 1 Case

`make model-r5` runs gustiq_cal against the envelope model with the
nominal ss_hot parameters of model/params (block runs without mismatch,
extracted core) and makes the case harder in two ways. The comparator
threshold is set to the held difference for -49 against -51 dBm, where the
detector row only just passes, once with each sign. The MSB of both DACs
carries +0.5 LSB of DNL at both signs. The idle leakage is then placed at
each point of a grid of -23, -15.5, -7.3, 0.4, 8.6, 16.2 and 23 LSB on
each axis (in units of that axis's own LSB vector), and the full-scale
leakage keeps its nominal offset from the idle one.

## 2 Result

The run below is the one made after the parameters were last regenerated.

| figure | value |
|---|---|
| threshold at the row's edge | 8.54 mV |
| cases | 98 |
| cases ending with cal_fail | 28 |
| worst residual | 40.17 dBc (I +16.2, Q +23 LSB, threshold negative, codes 14 and 24) |
| worst residual without cal_fail | 40.33 dBc (I +8.6, Q +8.6 LSB, codes 7 and 8) |

Every case holds the specification's 40 dB, by 0.17 dB at the worst. The
parameters from the earlier block decks, which held every block, gave
40.78 dBc at the same case. The logic sets cal_fail where an axis ends at
the clamp or the run reaches its decision cap; the worst case with cal_fail
ended at Q code 24, the clamp. Which of the two flagged the other 27 cases
was not examined. The run takes about 1 minute (35 s of CPU).
