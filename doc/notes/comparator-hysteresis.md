# Comparator hysteresis of 0.5 mV

## What failed

A sweep of the held difference in 0.25 mV steps, without mismatch, flipped the decision at +0.46 mV going up and at -0.5 mV going down.

## Cause

The SR latch was two NAND gates on the StrongARM outputs. The input capacitance of a NAND gate depends on the state of its other input, so the latch's state loaded one StrongARM output more than the other and favoured the previous decision.

## Fix

An inverter buffers each StrongARM output, and the SR latch is made of NOR gates on the inverter outputs. The same sweep now flips within one step of zero in both directions.
