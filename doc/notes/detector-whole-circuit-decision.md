# Whole-circuit decision at ss_cold did not follow the carrier

## What failed

A fixed-code run of the whole circuit at ss_cold, with the quads' common
mode now kept off the tap and the rfamp, took one Q decision at estimates
of 13 and 19 (3 LSB either side of the optimum near 16.1, probes 7 LSB
either side). Both gave the same sign, with held differences of -203 and
-197 mV (hold A minus hold B), so the decision at 19 was wrong.

## How it was found

`studies/cm_decision.sp` beside a header from `studies/study_header.sh
ss_cold` (schematic, sign-off corner models), one run per estimate, with
the rfamp gate bias resistor at 110 um and the detector load at 35.5 um.
The tap carried 1.44 and 0.70 mV rms in samples A and B at 13, and 0.57
and 1.59 mV at 19, so the carrier moved as the codes said. The square-law
node sat near 1.47 V in sample A and 1.58 V in sample B in both runs, and
the dummy near 1.12 V, where the operating point of the path gives 0.86 V
for both.

## Cause

Not found. The node rose through both samples whatever the carrier did,
so the detector had not settled, or its bias was not what the operating
point and the detector bench give. The deck shortens the logic's wait from
eight clocks to 200 ns to save run time, and other blocks of the working
tree (bias, transconductor, DAC) were being changed while it ran.

## Still open

The check is to be repeated with the logic's full wait and the waveforms
of det, dum, gb and cg saved, at the revision that is committed.
