# Detector bias diode in another width bin, and its levels unprinted

## What failed

The detector's gate bias came from two 4 um diodes at L = 0.15, which
lie in the kit's 3 to 5 um model bin, while the 14 um pair devices and
the 20 um cascode lie in the 7 um and up bin. The mirror ratio therefore
moved with the difference between two model fits over the corners. No
bench printed det's quiet level, the pre-amplifier's input margin to its
ceiling or the cascode's drain-source margin.

## Fix

The diode is one 7 um device in the pairs' bin. The same diode at 8 um
raised det's quiet level at tt from 0.79 to 0.93 V, so the width and the
bias resistor (70 um, from 76.5) were set to keep the quiet level of the
old diodes at ss_cold, where the pre-amplifier's ceiling is closest, and
at ff_hot, where the cascode's margin is smallest. Operating points at
each corner (schematic, no mismatch):

| corner | det quiet, old diodes | det quiet, 7 um diode | pair current, old | pair current, 7 um |
|---|---|---|---|---|
| tt | 0.789 V | 0.744 V | 58.2 uA | 60.8 uA |
| ss_cold | 0.860 V | 0.864 V | 39.7 uA | 39.5 uA |
| ss_hot | 0.746 V | 0.649 V | 43.1 uA | 48.0 uA |
| ff_hot | 0.586 V | 0.610 V | 90.4 uA | 88.8 uA |

The detector bench now prints the three levels at every run, from node
voltages, since drawn devices are renumbered. The saturation voltages
come from copies of a pre-amplifier tail unit and of the cascode that sit
on their originals' node voltages through followers at the operating
point.

| figure | definition |
|---|---|
| det_quiet_v | det with no carrier and both samples on det |
| preamp_margin_mv | vdd - v(t1) - Vdsat of a tail unit, with both inputs at det's quiet level |
| cascode_margin_mv | v(det) - v(sd) at the end of the -49 dBm sample A, less the cascode's Vdsat at the quiet level |

The detector bench with seeds 10001 to 10004 at each corner (schematic
blocks) gave the figures below. The runs at tt and ff_hot took 401 AC
points, the others 101, which give the same impedance at 2 GHz.

| corner | det quiet level | smallest pre-amplifier margin | smallest cascode margin |
|---|---|---|---|
| tt | 0.496 to 0.698 V | 180.7 mV | 77.7 mV |
| ss_cold | 0.614 to 0.818 V | -115.7 mV | 146.2 mV |
| ss_hot | 0.441 to 0.612 V | 60.1 mV | 99.0 mV |
| ff_hot | 0.432 to 0.574 V | 505.2 mV | -21.6 mV |

Sixteen samples at tt (the sign-off's default seeds) gave a quiet level
of 0.470 to 0.898 V, a smallest pre-amplifier margin of 17.4 mV and a
smallest cascode margin of 40.1 mV. Seeds 20001 to 20004 gave a
smallest pre-amplifier margin of -4.8 mV and cascode margin of 131.2 mV
at ss_hot, and 436.1 and 4.4 mV at ff_hot.

## Still open

The target for each is 50 mV. The quiet level spreads by 0.43 V over
sixteen samples at tt, since the pair's gain multiplies any threshold
difference between the diode and the pairs; which devices set the spread
was not examined. At ff_hot it left one sample's cascode 22 mV into
triode. The pre-amplifier's margin is negative at
ss_cold: its tail needs about 0.29 V and its input devices about 0.77 V
there, which puts the ceiling near 0.57 V against a quiet level near
0.86 V. The decisions still come out right, with the tail in triode at
the held levels, but the target needs a wider tail and input pair or a
lower det at ss_cold, which costs cascode margin at ff_hot.
