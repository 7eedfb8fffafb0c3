# Detector bench slower with the quads' common mode

## What failed

Once the detector bench injected the quads' common-mode currents at 8 and
16 GHz from the start of its transient, one run at tt took 95 s of CPU
against 51 s before, and 60 s for the same deck with the common mode set
to zero.

## How it was found

`signoff sim signoff/gustiq.toml detector --corner tt --samples 0 -j 1`
under `time`, and copies of the generated deck run by hand with one thread
(schematic, tt). The first five rows used an intermediate circuit (rfamp
gate bias resistor 97 um, detector on the bias block's fixed 20 uA), the
last two a later one (gate bias resistor 110 um, detector on its own
bias branch with a 35.5 um load), one step before the sizes now in.

| variant | CPU s | held A over B, B over A (mV) |
|---|---|---|
| common mode from 0 ns | 95 | 19.02, 24.39 |
| common mode from 300 ns | 85 | 19.02, 24.39 |
| common mode from 380 ns | 75 | 21.61, 24.10 |
| common mode from 300 ns, Gear integration | 81 | 21.46, 24.23 |
| no common mode | 60 | 21.87, 23.96 |
| later circuit, common mode from 300 ns | 74 | 33.34, 39.20 |
| later circuit, common mode from 0 ns | 92 | 33.00, 28.96 |

KLU for the transient (common mode from 300 ns) took 216 s.

## Cause

The 16 GHz term holds the time step near a few picoseconds for as long as
it is present. The rest of the increase over 51 s came with the resized
path and the network of the top level.

## Fix

None that holds. Starting the common mode 100 ns before the first sample
matched the full run on the intermediate circuit but moved the second
decision by 10 mV on the later one, so the bench injects it from the
start, as the quads make it from power-up. KLU and Gear were slower or
changed the figures. A run takes about 90 s, over the one-minute target.
