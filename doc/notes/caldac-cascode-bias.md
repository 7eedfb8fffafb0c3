# Caldac cascode bias too high

## What failed

With a cascode bias diode of w=0.5 and l=2, the cascode gate sat at 1.49 V at tt. The unit sinks had 0.4 V above vdsat, while the MSB cascode had only 40 mV above vdsat at a 1.1 V output, so an output at 0.7 V would have pushed it into triode.

## Cause

The diode's W/L of 0.25 needs about 0.9 V of overdrive for 20 uA, so the cascode sources were pushed far above what the units need.

## Fix

The units moved to w=4 and l=4.5 for a lower vdsat, and the diode to w=1.2 and l=2. The units now keep 0.10 to 0.14 V above vdsat at every corner, and the full-scale output current falls by only 0.02 % from 1.1 V to 0.7 V at ss_cold.
