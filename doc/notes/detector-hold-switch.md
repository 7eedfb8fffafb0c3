# Hold capacitors slow to settle

## What failed

Hold A settled toward det with a time constant of 22 ns at tt and still stood 1.2 mV away at the end of its 50 ns window, which cost about a quarter of the held difference. At ss_cold the hold stood tens of millivolts off.

## Cause

The sampling switches were PMOS devices with their wells on vdd. With det near 1.0 V, the body effect left them almost off, and at ss_cold no single device type passes every held level.

## Fix

Each sampling switch is a transmission gate of a low-threshold NMOS and a PMOS whose well sits on det, so the PMOS sees no body effect. Half-size shorted dummies on the hold side take back most of the switch charge. The load and the hold capacitors were resized at the same time (8 kohm, 0.5 pF to the dummy output), which gives 8.8 ns.
