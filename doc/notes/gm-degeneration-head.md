# Transconductor gain low from the resistor heads

The first cut of the transconductor gave 0.89 mA peak differential for
0.4 V peak differential instead of 1.2 mA (tt, a DC run of `gm` alone with
the drains held at 1.0 V).

## Cause

The degeneration was sized from the sheet resistance alone as a 1.41 um
wide res_high_po. The kit's model adds a contact head of about 140 ohm at
each end of so narrow a resistor, so the 540 ohm target came out near
670 ohm.

## Fix

The resistor is 2.85 um wide and 3.3 um long, about 480 ohm with its heads.
The same DC run now gives 1.18 mA peak differential.
