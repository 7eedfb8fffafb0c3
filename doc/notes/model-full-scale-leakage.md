# Full-scale leakage from static points

## What failed

The model takes the carrier with the full-scale tone from static baseband
points around the circle, since a 10 MHz tone needs 100 ns of the vector
deck per run. A check of the static points against the tone itself
at tt (no mismatch, extracted core, model bench decks) first disagreed by
far more than the tone's own carrier.

| run | carrier, mV peak | against the tone |
|---|---|---|
| 10 MHz tone, 100 ns, phasor resampled at 16 points a period | 0.110 | |
| 10 MHz tone, 100 ns, phasor resampled at 64 points a period | 0.065 | |
| 10 MHz tone, 100 ns, exact phasor | 0.068 | |
| 6 static points of 1.5 ns, 0.5 ns windows, exact phasor | 0.149 | 0.35 LSB |
| 8 static points of 3 ns, 1 ns windows, exact phasor | 0.070 | 0.10 LSB |

## Cause

The carrier at full scale is a difference of about 0.1 % between the
phasors of points that each carry the 64 mV sideband. Resampling the
simulator's record onto a grid before the DFT moved each point's phasor by
more than that. Shorter points also leave more of the settling after each
0.4 V baseband step in the average.

## Fix

The phasor is integrated exactly over the piecewise-linear record
(model/extract.py, window_phasor), and the model bench uses eight points of
2 ns with 1 ns windows. The tone run is model/tone_check.py.

The table below compares the points of 2 ns with the 10 MHz tone, both in
the present vector deck without the detector path (extracted core, no
mismatch, parameters of make model-params). At ss_cold sample 5 the points
of 2 ns also came within 0.05 LSB of points of 3 ns.

| corner | tone, mV peak | 8 points of 2 ns, mV peak | difference |
|---|---|---|---|
| tt | 0.0724 | 0.0679 | 0.052 LSB |
| ss_cold | 0.0537 | 0.0547 | 0.020 LSB |

ss_hot and ff_hot were not checked against the tone.
