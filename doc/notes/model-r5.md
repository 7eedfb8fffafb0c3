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

The run below was made with the parameters regenerated after the block
runs moved to a 10 ps maximum step and the comparator probes were widened
(`make model-params`, then `make model-r5`, on revision f596918). The run
on revision 21e5c54, before the probes were widened, gave the same
figures.

| figure | value |
|---|---|
| threshold at the row's edge | 8.56 mV |
| cases | 98 |
| cases ending with cal_fail | 34 |
| worst residual | 40.38 dBc (I +23, Q +8.6 LSB, threshold negative, codes 22 and 9, settle 62 clocks, cal_fail 0) |

Every case holds the specification's 40 dB, by 0.38 dB at the worst, so
the budget closes at the detector row's edge with little to spare. The
parameters of the first block decks, which held every block and took a
20 ps step, gave 40.78 dBc, and those of the smaller decks at 20 ps gave
40.17 dBc. The run takes about 2 minutes of wall time.

## 3 Law over the probe range and the hold's settling

The run below was made after the law was fitted over -54 to -26 dBm, the
hold's settling was fitted, and the residual was taken from the compiled
model's response to the full-scale tone (`make model-r5` on revision
c75a4f4, with the nominal parameters of that revision). The logic is the
one of that revision, with three clocks a decision. The run now prints
which of the clamp (a code at +-24) and the decision cap raised each
cal_fail.

| figure | value |
|---|---|
| threshold at the row's edge | 13.03 mV |
| cases | 98 |
| cases ending with cal_fail | 32 |
| raised by a code at the clamp | 32 |
| raised by the decision cap | 0 |
| leakage over which cal_fail stayed low | -15.5 to +16.2 LSB on both axes |
| worst residual | 40.35 dBc (I +8.6, Q +8.6 LSB, threshold negative, codes 7 and 8, settle 56 clocks, cal_fail 0) |

Every cal_fail came from the clamp, at grid points of -23 or +23 LSB on
one axis at least, and no case reached the cap of 60 decisions. The law at
ss_hot is steeper near -50 dBm than the earlier fit over -54 to -46 dBm
gave, so the held difference for -49 against -51 dBm, and with it the
threshold at the row's edge, rose from 8.56 to 13.03 mV. The same run on
revision 21f35a9, before saturated law levels were held at vss, gave the
same counts, 13.06 mV and 40.34 dBc, and on revision c13040d, whose model
keeps the small-signal gains, the same counts, 13.03 mV and 40.35 dBc.
