# Detector swamped by the quads' common mode at every corner

## What failed

The whole-circuit bench at ss_cold calibrated without `cal_fail` but
returned I -7 and Q +13, and the carrier in transmission was 36.5 dB below
the sideband against 40 (function row). At tt it returned I -5 and Q +14
and passed with 41.2 dB.

## How it was found

All runs below are schematic runs at ss_cold (ss, 1.62 V, -30 C, high R
and C), made from the sign-off's generated tx deck with the codes, the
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

## Fix

- The tuning capacitor is split into one capacitor a side to vss, each of
  twice the area, which keeps the differential tuning and gives the
  common mode 12 ohm at 8 GHz and 5 ohm at 16 GHz (AC run of the network
  at tt).
- Each rfamp stage has a resistor between its pair's sources and its
  tail. The differential signal does not see it. With 150 ohm the three
  stages passed about 12 times less common mode at 8 GHz at ss_cold, but
  the detector bench (with its common-mode currents) then failed the
  first decision in most ss_hot samples (held difference down to
  -69.5 mV): the tail node sat at 0.10 V, in triode. With 75 ohm it sits
  at 0.14 V and samples 2 and 7 at ss_hot decided both orders with
  22.2 and 17.3 mV (one-off copies of the sign-off's detector decks).
- The detector bench now uses the top level's network (split capacitors,
  next stage 50 ohm a side to a decoupled centre) and injects the quads'
  common-mode currents at 8 and 16 GHz, so the detector row judges the
  path with the common mode that the whole circuit makes.

With both circuit changes (150 ohm) the same runs at ss_cold gave a square-law node
at 0.48 V, 5.8 mV of common mode at 8 GHz at the rfamp outputs, held
differences of about 250 mV at 3 LSB either side of the optimum, and a
decision that changes sign at Q 16.0 against the optimum of 16.1.
