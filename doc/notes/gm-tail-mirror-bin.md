# Transconductor tails at 1.40 mA

## What failed

The first cut gave each transconductor tail 1.40 mA at tt against the
planned 1.2 mA, an effective ratio of 66.5 instead of 60. That added about
0.8 mA of supply and cost the tails headroom at ss_hot.

## Cause

The mirror diode was 2.5 um wide and the tails were fingers of 18.75 um.
The kit's nfet_01v8 model is binned by finger width, and at l=0.5 the
diode fell in the 1 to 3 um bin while the fingers fell in the bin of 7 um
and up. The two bins do not share a threshold.

## Fix

The diode is one finger of 18.9 um, in the tails' bin, fed from the bias
block, whose two transconductor outputs are now three fingers of its
20 um unit (63.8 uA at tt). The diode was trimmed at tt to 15.12 um for
tails of 16 fingers (1.200 mA), then scaled with the tails to 20 fingers
(see the note on tail headroom). The headroom study
(`make study-headroom`, schematic) gives these tail currents:

| corner | tail current |
|---|---|
| tt | 1.196 mA |
| ss_cold | 1.118 mA |
| ss_hot | 1.167 mA |
| ff_hot | 1.269 mA |
