# Detector saturated by output common mode

In the first whole-circuit runs at tt the held samples stayed near 0.08 V
whatever the DAC codes were, so `cmp` never changed and the search walked
both axes to the clamp (56 clocks, `cal_fail` high). A 900 ns run that saved
the detector path showed 1.25 V peak to peak of common mode on rfp and rfn,
0.5 V at the rfamp outputs, and the square-law pair's node pulled to 0.09 V.

## Cause

Each quad draws a spike of common-mode current at every LO crossing, and
the crossings of the I and Q quads together repeat at 8 GHz. With uncoupled
coil halves and a floating 100 ohm resistor for the next stage, the common
mode saw 1.5 nH against about 300 fF, a resonance near 7.5 GHz with no
damping. Coupling the halves (k = 0.6) moved it to about 15 GHz, where the
second harmonic of the 8 GHz current still drove 0.3 V of common mode. The
rfamp passes common mode at these frequencies, and the square-law pair
detects common mode as well as the differential carrier.

## Fix

The coil model couples its halves with k = 0.6, as a symmetric
centre-tapped spiral does, and every bench terminates the next stage as
50 ohm a side to a decoupled centre, which is how a terminated differential
input loads the common mode. The detector path itself still has no
common-mode rejection at 8 to 16 GHz, so a next stage with a high
common-mode impedance would saturate it again.

The terminated load was not enough: the detector stayed saturated at every
corner. The note "Detector swamped by the quads' common mode at every
corner" gives the cause and the fix that was tried, which is not in the
circuit yet.
