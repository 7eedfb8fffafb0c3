# Offset carrier moves with the full-scale tone at ss_hot

## What failed

The calibration trims the carrier at idle, while the residual counts in
transmission, so the carrier of a baseband offset may change by at most
0.5 LSB on each axis from idle to full scale. With the top bench's offsets
(+7.3 mV on I, -22 mV on Q), the widened tails (16 fingers) and the
first-cut input pair of 60 um a side, the offset study gave 0.57 LSB on
the Q axis at ss_hot.

## How it was found

`make study-offset CORNER=...` runs the whole circuit on the schematic with
both offsets, at idle and with the full-scale tone, and with 4 LSB of I
code and of Q code at idle. It resolves the change of the carrier phasor
on the carriers of one LSB of each axis. The full-scale run is read over
one baseband period after 20 ns. A run read over two periods after 100 ns
gave the same figures at ss_hot to within 0.002 LSB.

The schematic core carried estimated wire loads (15 fF on each common
source, 10 fF on each LO pin, 20 fF on each output) until the drawn core's
extraction replaced them, so the runs are marked with or without them.

| input pair | tails | wire loads | corner | I axis | Q axis |
|---|---|---|---|---|---|
| 60 um | 16 fingers | with | tt | 0.329 LSB | 0.280 LSB |
| 60 um | 16 fingers | with | ss_cold | 0.394 LSB | 0.304 LSB |
| 60 um | 16 fingers | with | ss_hot | 0.052 LSB | 0.571 LSB |
| 60 um | 16 fingers | with | ff_hot | 0.119 LSB | 0.311 LSB |
| 60 um | 16 fingers | without | ss_hot | -0.050 LSB | 0.532 LSB |
| 90 um | 16 fingers | without | ss_hot | 0.222 LSB | 0.759 LSB |
| 45 um | 16 fingers | without | ss_hot | -0.157 LSB | 0.374 LSB |

## Cause

The input devices leave saturation at every LO crossing, when the common
sources dip, and the likely cause is that the time they spend there
depends on the signal. A wider pair sits with its sources higher, which
leaves its drains less room at the dips. The runs above show the trend
with width but do not separate this from other effects of the width.

## Fix

The input pair is 45 um a side in three fingers of 15 um. The lower
sources cost tail headroom, so the tails went from 16 to 20 fingers of
18.75 um (diode 18.9 um). The study with this design, without the wire
loads, gives:

| corner | I axis | Q axis | tail margin |
|---|---|---|---|
| tt | 0.295 LSB | 0.245 LSB | 124 mV |
| ss_cold | 0.098 LSB | 0.190 LSB | 75 mV |
| ss_hot | -0.155 LSB | 0.409 LSB | 62 mV |
| ff_hot | 0.184 LSB | 0.287 LSB | 193 mV |

## Extracted core

The same study on the merged extraction of the drawn core (`make
study-offset CORE=extracted`, revision dff65aa) gave a larger change at
the cold and hot slow corners, where the extracted common sources carry
about 75 fF of wiring each, against none in the schematic.

| corner | I axis | Q axis |
|---|---|---|
| tt | 0.261 LSB | 0.220 LSB |
| ss_cold | 0.653 LSB | 0.230 LSB |
| ss_hot | 0.300 LSB | 0.496 LSB |
| ff_hot | 0.012 LSB | 0.266 LSB |

The I axis at ss_cold misses the 0.5 LSB target and stands in the pending
list. The whole circuit still met its function row there with 47.1 dB.

