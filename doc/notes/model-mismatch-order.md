# Mismatch draw of the model's block runs

## 1 Draw order

A SKY130 mismatch draw in ngspice follows the order in which the deck
expands its devices and the seed, not the instance name. With the header of
ss_cold sample 5, a caldac alone gave 21.279 uA at full scale, the same
caldac under another instance name gave 21.279 uA, and the same caldac
placed after a second caldac instance gave 21.121 uA (operating point,
schematic DAC, outputs held at 0.9 V).

## 2 Decks of the model bench

A model run is one mismatch instance. Every fitted parameter comes from one
deck of that run, simulated with the run's seed, and each deck holds the
blocks that its quantity depends on. No row compares a model sample with a
whole-circuit sample of the same seed, so a block's draw need not equal the
one that the whole circuit gets from that seed.

The table below lists the three decks. Each begins with the bias, and the
vector deck keeps the top level's order (bias, mixcore, both caldacs, tuning
capacitors), so those draws equal the whole circuit's. A block that follows
a left-out block draws another sample, which is as valid a draw. Bias
outputs whose block is left out feed diode-connected NMOS loads placed after
the blocks, as in the detector bench.

| deck | blocks, in order | drive | parameters |
|---|---|---|---|
| benches/model_rf.sp | bias, mixcore, caldac I, caldac Q, tuning capacitors, coil, next stage | LO switching, stepped codes and baseband | leakage, carrier vectors, gains, full-scale leakage, quads' common mode |
| benches/model_law.sp | bias, tuning capacitors, rfamp, detector, coil, next stage | 2 GHz carrier current and the quads' common-mode current at 8 and 16 GHz | det_zero, det_span, det_knee, det_shape, det_tau, hold_tau, hold_ratio |
| benches/model_cmp.sp | bias, comparator, hold-sized capacitors | held levels, az and latch of gustiq_cal | cmp_threshold, cmp_polarity |

The law deck has no mixcore and no DAC. The quads are replaced as the
detector bench replaces them, with 5 kohm and 100 fF a side, and their
common-mode current is that of the same sample's vector deck, the sum of
the quads' output currents at 8 and 16 GHz at codes +0, +0. The vector deck has no detector path, so the
rfamp's input no longer loads the tank. At ss_cold sample 5 this moved the
output impedance from 42.66 ohm at -4.61 degrees to 42.87 ohm at -3.80
degrees, and the fitted MSB vectors by 0.23 LSB (extracted core, old decks
against new, both with 2 ns codes).
