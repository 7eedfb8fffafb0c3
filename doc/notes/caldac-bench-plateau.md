# Caldac judged at a voltage it never sees

## What failed

The dac bench held both outputs at 1.1 V at every corner. In the whole
circuit the quads' common sources sit lower with the LO at a rail, and
lowest at ss_cold, so the DNL and monotonic rows judged the DAC with more
headroom than it has.

## How it was found

The headroom study (`make study-headroom`) prints the plateau voltage, the
mean of the four common sources in an operating point of the whole circuit
with the LO held at a rail and the baseband at its 1.15 V common mode. On
the schematic, with the final transconductor, it gives:

| corner | plateau |
|---|---|
| tt | 0.967 V |
| ss_cold | 0.733 V |
| ss_hot | 0.750 V |
| ff_hot | 1.211 V |

## Fix

The dac bench now holds its outputs at the plateau of its corner, picked
from the supply and the temperature, and prints the smallest margin of
the five cascodes over their Vdsat at code +31 and -31 (`cascode_mv`).
The plateau values must be measured again whenever the transconductor or
the quad changes.

With 16 mismatch samples at each corner (schematic, `signoff sim ... dac`):

| corner | worst DNL | monotonic | smallest cascode margin |
|---|---|---|---|
| tt | 0.115 LSB | 1 | 397 mV |
| ss_cold | 0.187 LSB | 1 | 212 mV |
| ss_hot | 0.142 LSB | 1 | 81 mV |
| ff_hot | 0.124 LSB | 1 | 585 mV |
