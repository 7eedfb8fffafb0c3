# Held levels outside the pre-amplifier's input range

## What failed

With an NMOS input pair the comparator could only see held levels above about 0.78 V at ss_cold. A sweep of the detector from -60 to -30 dBm put det at 0.93 V at -50 dBm and at 0.1 V at -30 dBm there, so decisions above about -45 dBm would have been made by the latch's own offset. An NMOS and a PMOS pair in parallel, summed on the storage capacitors, covered the range but halved the gain wherever only one pair conducted; at ff_hot the latch's kickback then turned 2.4 mV of held difference into a wrong first decision.

## Cause

The detector output falls from vdd - 0.85 V toward ground as the carrier grows, and the quiet level at ss_cold already sat at the NMOS pair's floor.

## Fix

The pre-amplifier is two PMOS stages, which accept 0 V to about vdd - 0.75 V, and the detector load drops 0.85 V so that the quiet level stays below that ceiling at every corner. Both stages lie inside the output offset storage, and the gain to the latch inputs is 14 at tt.
