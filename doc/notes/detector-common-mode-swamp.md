# Detector swamped by the quads' common mode at every corner

## What failed

The whole-circuit bench at ss_cold calibrated without `cal_fail` but
returned I -7 and Q +13, and the carrier in transmission was 36.5 dB below
the sideband against 40 (function row). At tt it returned I -5 and Q +14
and passed with 41.2 dB.

## How it was found

All runs below are schematic runs at ss_cold (ss, 1.62 V, -30 C, high R
and C), except the one tt figure named as such, made from the sign-off's generated tx deck with the codes, the
detector path controls and the top bench's baseband offsets (+7.3 mV on I,
-22 mV on Q) applied as fixed sources. They were one-off runs; their decks
are not kept in the repository.

- Carrier at fixed codes, idle and with the full-scale tone, at
  (I, Q) = (-7, 13), (-1, 13) and (-7, 19): the carrier is linear in the
  codes (209 uV a LSB on each axis, 90.7 degrees apart), and the carrier's
  zero lies at I -3.65, Q 16.1 at idle and I -4.0, Q 16.5 with the tone.
  The transmission figure at the returned codes, 36.6 dB, matches the
  whole-circuit run, so the search had ended about 3 LSB from the idle
  optimum on both axes.
- Two decisions on the Q axis at fixed estimates of 10, 13, 16 and 19
  (probes 7 LSB either side, with the logic's timing): the held
  differences were only 0.3 to 2.6 mV, with an offset of 1.4 mV, and the
  decision changed sign near 13 to 14 rather than 16.
- A run that saved the detector path at Q 16 showed the square-law node at
  55 mV (the dummy at 0.75 V): the pair was saturated. The tap carried
  32 mV of common mode at 8 GHz and 44.5 mV at 16 GHz, and the rfamp
  passed it as 158 mV and 40 mV. At tt the node sat at 0.19 V, so the
  detector there was saturated too and passed by a narrower error.

## Cause

The two quads' common-source nodes ripple at twice the LO, and with I and
Q a quarter period apart the common-mode current at the drains is at four
and eight times the LO, about 0.95 mA a side. The differential tuning
capacitor leaves that common mode 34 ohm at 8 GHz and 48 ohm at 16 GHz
(coil, terminated next stage and drain capacitance). Each rfamp stage's
pair has its sources on the large drain capacitance of its 220 tail units,
so at 8 GHz it amplifies common mode nearly as it does the differential
signal. The square-law pair, drains tied, rectifies common mode as well as
the differential carrier, and 158 mV at 8 GHz pulls its node to the
ground rail. The detector bench drove its network with a purely
differential 2 GHz current and a floating 100 ohm load, so it did not see
this.

## Fix tried, not in the circuit yet

- The tuning capacitor split into one capacitor a side to vss, each of
  twice the area, keeps the differential tuning and gives the common mode
  12 ohm at 8 GHz and 5 ohm at 16 GHz (AC run of the network at tt). In
  the sign-off's tx deck at ss_cold, ss_hot and ff_hot it left the
  sideband, image and carrier figures as they were (sidebands -16.94,
  -17.79 and -16.37 dBm, in that order).
- A resistor between each rfamp pair's sources and its tail is a virtual
  ground for the differential signal and raises the common-mode
  impedance of the tail. With 150 ohm the three stages passed about 12
  times less common mode at 8 GHz at ss_cold.
- The detector bench was given the top level's network (split capacitors,
  next stage 50 ohm a side to a decoupled centre) and the quads'
  common-mode currents at 8 and 16 GHz, so that the detector row judges
  the path with the common mode that the whole circuit makes.

With the split capacitor and 150 ohm, the fixed-code runs at ss_cold gave
a square-law node at 0.48 V, 5.8 mV of common mode at 8 GHz at the rfamp
outputs, held differences of about 250 mV at 3 LSB either side of the
optimum, and a decision that changed sign at Q 16.0 against the optimum
of 16.1. But the detector bench then failed the first decision in most
ss_hot samples (held difference down to -69.5 mV), and without the
common-mode currents it still failed, while the old rfamp with them
passed: the tail node sat at 0.10 V, in triode, and the first sample read
lower than the second by tens of mV. With 75 ohm the tail node sat at
0.14 V. The CI run of that trial (clean clone of revision 8f191f0,
stopped by hand once its tx, dac and detector benches had run) decided
both orders in all 16 samples at tt, ss_cold and ff_hot, but ss_hot
sample 9 still failed its first decision (-16.1 mV) and sample 6 kept
only 2.9 mV. The detector row had been met, so the trial was taken out
again; its whole-circuit runs were not made.

## Resolution

The trial's direction was kept with two changes. The rfamp tails carry
100 ohm, and the tail master and the detector's bias are set by resistors
of their loads' own poly, so the gain and the load drop no longer fall at
the low-resistance corner (the notes on the rfamp tail resistor in triode
and the detector margin at ff_hot). The detector bench takes the top
level's network and injects the quads' common-mode drain currents measured
at each corner. Its row holds in all 64 runs, and the whole circuit on the
extracted core met the function row at every corner (47.1 dB at ss_cold,
top bench, one run a corner, revision dff65aa).
