# rfamp drew current with det_en low

## What failed

With the tail master set by a resistor from a PMOS supply switch, whose
gate came from a 5 uA PMOS diode mirror of `ib`, the rfamp drew 0.47 mA at
tt and most of its on current at ff_hot (4.4 mA from the supply in all)
while det_en was low.

## How it was found

Operating points of `studies/detector_rfamp.sp` with the bias block's
det_en tied low (schematic, sign-off corner models). The tail master node
sat at 0.46 V at tt.

## Cause

With det_en low the bias block's switch still leaks into `ib`, which sat
at 0.13 V. The mirror passed that leakage to the PMOS diode, whose gate
then sat only 0.53 V below vdd, and the 20 um switch, 66 times the diode,
leaked about 2 uA into the master. The tails multiply the master current
by 55. A pull-down on the master node alone still left 31 uA through the
switch at ff_hot.

## Fix

A 10 uA mirror of `ib` pulls a node `off` down against a weak pull-up
(0.42/8 um PMOS), and `off` drives both the supply switch and a pull-down
on the master node. With det_en low the rfamp draws 6 nA at tt and 1.0 uA
at ff_hot, and the detector, built the same way, 2 nA and 0.4 uA. The
detector's bias branch has the same enable.
