# rfamp tails starved at 1.62 V

## What failed

Two gate bias schemes failed on headroom. A stack of two diodes on `ib` (an input pair replica over the tail master) needed 1.77 V at `ib` at tt, more than the bias block's PMOS output can source from 1.62 V. Biasing the gates at the output level, from a resistor replica of the load drop, left the tails 0.15 V at ss_hot with a 0.55 V load drop; the tail current fell by 10 % and the gain at 2 GHz stayed near 27 dB.

## Cause

At 1.62 V the load drop, the input pair's gate-source voltage (0.8 V at ss) and the tail's saturation voltage do not all fit when the gates sit at the output level.

## Fix

The gates sit 0.45 V below vdd, from a second 20 uA unit into 22.5 kohm. The input pair gives up part of its drain-source margin, which leaves the tails about 0.2 V at ss_hot while the loads drop 0.8 V. The bench measures 32.9 dB at 2 GHz at ss_hot.
