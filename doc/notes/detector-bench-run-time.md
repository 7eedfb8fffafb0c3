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

## Later: solver and maximum step

The runs below used copies of the decks of the CI run of revision 7271b5b
(schematic, one thread each, three to five runs at once on 8 cores), with
ngspice's settings of the sign-off.

A KLU run of ff_hot sample 3 printed "Noise simulation is not (yet)
supported with 'option KLU'": the deck's `.noise` run stops, the noise
level that the transient takes from it is never set, and the held
differences came out equal, within 0.1 mV, to those of a run with the noise
source removed. So KLU does not serve this deck; it is also why KLU
"changed the figures" above.

Maximum step on ff_hot sample 3, the least margin in that CI run (CPU
seconds, four runs at once):

| maximum step | CPU s | held A over B, B over A (mV) |
|---|---|---|
| 20 ps | 116 | 3.805, 6.338 |
| 30 ps | 92 | 4.045, 6.115 |
| 40 ps | 88 | 3.885, 6.686 |
| 50 ps | 91 | 4.515, 6.114 |

At 30 ps, ff_hot samples 15 and 5 and ss_hot sample 11, the next least
margins, gave 9.168 / 4.002, 7.078 / 4.862 and 29.76 / 5.521 mV against
9.058 / 4.216, 7.372 / 5.250 and 29.56 / 5.955 mV at 20 ps, with every
decision the same, in 56 to 74 s. The bench now takes 30 ps: the held
differences move by 0.11 to 0.43 mV, against a least margin near 4 mV.

## Later: two-clock decisions

The detector row runs 64 times in CI and cost about 92 CPU seconds a run
on the project's record machine, so the bench was to become cheaper with
the two-clock timing. Each cut was checked against the bench without it
on the same fixed-seed samples (seeds 10001 to 10004) at tt and ff_hot,
on the schematic blocks. The noise steps are timed from the first
decision, so that both runs of a pair see the same noise there. The
machine was shared, so CPU seconds are compared only between runs made at
the same time.

| run | CPU s a run |
|---|---|
| bench of the three-clock timing, revision bd188e3, seed 10001, tt and ff_hot | 168, 171 |
| two-clock timing, eight clocks of wait, 401 AC points, four seeds at tt and at ff_hot | 140, 141 |
| the same with six clocks of wait and 101 AC points, seed 10001, tt and ff_hot | 124, 132 |

The two-clock bench simulates 650 ns against 701, and its own-noise steps
share the time grid of the carrier noise, so as not to add breakpoints.
It also runs two noise analyses of 101 points, which cost little.

Six clocks of wait were rejected. With seed 10001 the held differences
moved from 46.1 and 33.7 mV to 83.6 and 28.1 mV at tt, and from 13.3 and
9.6 mV to 29.0 and 7.2 mV at ff_hot, because hold A and the path are
still settling from power-up at 300 ns.

101 AC points in place of 401 were kept. The transient uses only |Z| at
2 GHz from that run, which came out the same to seven digits with both
(84.94204 ohm at tt, 84.46185 ohm at ff_hot, seed 10001), and the tank
frequency moved by 2 kHz.

A maximum step of 45 ps in place of 30 ps cut the transient's steps by
only 4 % at ff_hot (30397 against 31743, seed 10001), with held
differences of 13.88 and 9.62 mV against 13.29 and 9.57 mV, so the bench
keeps 30 ps. The steps are set by the carrier and the quads' common mode,
not by the step limit.

The bench thus costs about 0.83 of the three-clock bench's CPU (140
against 168 to 171 s in the runs made side by side), short of the 0.6
that was aimed at. The wait before the first decision is the one large
cut left, and it needs hold A and the path to start from their settled
levels first.
