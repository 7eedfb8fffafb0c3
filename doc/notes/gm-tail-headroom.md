# Transconductor tail short of headroom at ss_hot

## What failed

The tail's margin (source node less the tail's Vdsat) must stay at least
50 mV over the full-scale cycle at every corner. With the tails at 1.2 mA
and still eight fingers of 18.75 um, the headroom study on the schematic
gave 22.4 mV at ss_hot and 47.5 mV at ss_cold (91 mV at tt).

## How it was found

`make study-headroom CORNER=ss_hot` runs the whole circuit with the
full-scale tone and reads the tails' Vdsat. A run that also wrote the
margin against time showed 39.6 mV at the trough of the baseband with the
LO at a rail, and 22.4 mV at the LO crossings, where the common source
dips, the input device leaves saturation and the tail discharges its own
source node.

## Cause

At the trough the input device carries half the tail current with its
gate at 0.95 V, and at ss_hot its Vgs leaves the source near 0.22 V. A
tail Vdsat of 0.18 V left too little of that.

## Fix

Each tail is 20 fingers of 18.75 um instead of 8, with the mirror diode
scaled to keep 1.2 mA. With the first-cut input pair, twelve fingers gave
50.5 mV at ss_hot, too close to the limit, and sixteen gave 69.2 mV. The
input pair then went from 60 to 45 um a side for the offset's
idle-to-full-scale change (see the note on the offset carrier at full
scale), which lowers the sources, and twenty fingers restore the margin.
With the final design the study gives the figures below. These runs no
longer carry the schematic core's estimated wire loads, which the earlier
runs in this note had.

| corner | tail Vdsat at the plateau | smallest tail margin |
|---|---|---|
| tt | 108 mV | 124 mV |
| ss_cold | 87 mV | 75 mV |
| ss_hot | 128 mV | 62 mV |
| ff_hot | 129 mV | 193 mV |

The input devices still leave saturation at every LO crossing (the study's
`input_margin_mv` stays negative). That is allowed, provided an offset's
carrier changes by at most 0.5 LSB from idle to full scale, which the
offset study checks.
