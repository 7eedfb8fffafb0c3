# Detector margin at ff_hot with the quads' common mode

## What failed

With the quads' common mode injected and the rfamp's tails degenerated,
the detector bench without mismatch held only 3.3 mV in its first decision
at ff_hot (5.2 mV in the second), against a target of 3 mV for the worst
of 16 samples. The sign-off run before these changes had already kept only
2.2 mV there in its worst sample.

## How it was found

`signoff sim signoff/gustiq.toml detector --corner ff_hot --samples 0`
(schematic), with the rfamp at 27.2 dB at 2 GHz there against 32.4 dB at
tt.

## Cause

The detector's current came from the bias block's fixed 20 uA while its
load is poly, so at the low-resistance corner the load dropped 0.86 V at
ff_hot against 1.03 V at ss_hot. The square law in weak inversion turns
the drop into a change in proportion to the drop over the thermal voltage
squared, which is lowest at 85 C, and the rfamp's gain is lowest at ff_hot.

## Fix

The detector's bias branch now runs from a supply switch through a poly
resistor of the load's kind, so that its current is (vdd - Vcg) over that
resistor and the load drop no longer follows the resistor corner. With a
35.5 um load the quiet level of det was 0.79 V at tt, 0.86 V at ss_cold,
0.75 V at ss_hot and 0.59 V at ff_hot (operating points of
`studies/detector_rfamp.sp`), and the bench without mismatch held 8.2 mV
in the worse decision at ff_hot (common mode from 300 ns). Its 16 samples
at ff_hot kept 2.81 mV in the worst (sample 3, 2.98 mV in its other
decision).

The load is now 36.5 um and the rfamp gate bias resistor 125 um. With the
common mode from the start, 16 samples at each corner decided both orders
correctly in all 64 runs, with the smallest margins below (detector bench,
schematic).

| corner | smallest margin (mV) | rfamp gain at 2 GHz (dB) |
|---|---|---|
| tt | 14.1 | 31.9 to 32.7 |
| ss_cold | 21.8 | 33.4 to 34.4 |
| ss_hot | 6.2 | 29.5 to 30.4 |
| ff_hot | 2.97 | 28.0 to 28.5 |

The drop now follows vdd, so the quiet level at ss_cold sits close to the
comparator's input ceiling (vdd - 0.75 V) and the one at ff_hot close to
the cascode's floor. The detector draws 0.27 mA at tt (up to 0.35 mA over
16 samples) and up to 0.46 mA at ff_hot.

## Third sizing

Sample 3 at ff_hot kept 2.97 mV, short of 3 mV, with both of its decisions
low, so it lacked gain rather than carrying an offset. The detector's bias
diode (one 4/0.15 device) against the 14/0.15 pair devices set most of the
spread in the detector's current (0.36 to 0.46 mA at ff_hot).

A single 8 um diode at twice the current, with the cascode resistor halved,
raised the smallest margin at ff_hot to 3.37 mV but moved the operating
point: the wider diode falls in another width bin, the pairs carried 50 uA
against 60 uA at tt, and the quiet level of det rose to 1.04 V at ss_cold,
above the comparator's input ceiling of about 0.87 V there (operating
points of `studies/detector_rfamp.sp`).

The diode is now two separate 4/0.15 devices in parallel, each at the
current density of the single diode before, so their two mismatch draws
average. The bias string carries twice the current (76.5 um of poly ahead
of cg, 31.94 um between cg and gb), which keeps the cascode gate where it
was. The operating points match the previous sizing within 3 % (pairs
58 uA at tt, det at 0.79 V at tt, 0.86 V at ss_cold and 0.59 V at ff_hot),
and the detector bench gave the smallest margins below (schematic,
16 samples a corner, all 64 runs correct in both orders).

| corner | smallest margin (mV) | previous sizing (mV) |
|---|---|---|
| tt | 21.07 | 14.1 |
| ss_cold | 24.18 | 21.8 |
| ss_hot | 5.96 | 6.2 |
| ff_hot | 3.80 | 2.97 |
