# Wire loads of the DAC, bias and top level

## What failed

The calibration DAC, the bias block and the top level carried no
estimated wire loads, although the DAC outputs end on the common sources,
where a few femtofarads of imbalance make carrier leakage.

## Cause

The loads were left out when the other blocks got theirs, before the
mixer core was drawn and its extraction gave a figure for the wiring.

## Fix

Every load is sized at 0.35 fF a um, which is what the drawn core's
common-source buses extract (about 93 fF on 265 um of met2 and met3
between vss shields, `make extract` at revision bd188e3). The lengths are
estimates of a floor plan with the DAC and the detector path beside the
core's spines.

| net | route | estimate |
|---|---|---|
| DAC outl and outr (in caldac) | along the ten steering switches, 130 um | 45 fF each |
| DAC gate lines ib and ibc (in caldac) | along the unit row, 140 um | 50 fF each |
| csip, csin, csqp, csqn (top level) | DAC to the core's spines, 40 um | 14 fF each |
| rfp and rfn (top level) | core's output spines to the rfamp, 40 um | 14 fF each |
| nine bias lines (top level) | bias block to each block, 100 um | 35 fF each |
| iref (in bias) | mirror gate line, 200 um | 70 fF |
| en_b (in bias) | to the three series switches, 60 um | 20 fF |

The two DAC outputs of a channel run side by side between shields, and
the estimate assumes no imbalance between them. The core's own pairs
extract within 0.1 fF (I) and 1.5 fF (Q), and the note "mixcore carrier
from unequal common-source wiring" puts 4.2 fF at about 4 LSB.

The tx bench at tt without mismatch (`signoff sim signoff/gustiq.toml tx
--corner tt --samples 0`, extracted core) gave the figures below with the
loads and on the same revision without them.

| figure | without loads | with loads |
|---|---|---|
| sideband_dbm | -16.882 | -16.812 |
| image_dbc | 68.34 | 70.28 |
| carrier_dbc | 64.28 | 69.10 |

The tap loads lower the tank by about 0.3 % (1.999 to 1.992 GHz in the
detector bench's AC run at tt). The detector bench carries the same 14 fF
a side on its copy of the network.
