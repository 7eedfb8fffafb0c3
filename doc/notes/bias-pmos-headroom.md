# Bias master left no room for the iref sink at ss_cold

The first cut of the bias block used nfet-sized pfet_01v8 mirrors
(8 um / 2 um). At ss, 1.62 V and -30 C the diode needed 1.47 V of
source-gate voltage at 20 uA, so the iref pin sat near 0.15 V and the
reference outside the IP had no compliance left.

## Cause

The standard-threshold PMOS has a threshold near 1 V at ss_cold, and the
narrow device added a large overdrive.

## Fix

Every mirror device is a pfet_01v8_lvt of 20 um / 1 um. The iref pin now
sits near 0.81 V at ss_cold and 1.15 V at tt (DC runs of the diode alone).
The mirror outputs deliver about 21.2 uA into a 0.7 V diode at tt, because
of the different drain voltages; the blocks that need an exact current
trim their own diode width (the calibration DAC does).
