# GUSTIQ

GUSTIQ is a 2 GHz direct-upconversion I/Q modulator for the transmit path of a
cellular radio, designed on SKY130 for a 1.8 V supply (1.62 to 1.98 V, -30 to
85 C). Each channel has a source-degenerated transconductor feeding a Gilbert
switching quad, and both quads sum into an LC load with a coil of Q 8 that
drives a 100 ohm differential next stage. At power-up, with no signal sent,
the modulator trims its own carrier leakage. A 5-bit sign-and-magnitude
current DAC per channel sinks a small DC current from one common source of its
quad, a detector path (three-stage amplifier, square-law detector, auto-zeroed
comparator) compares the carrier at two codes an equal step either side of the
present estimate, and the calibration logic walks the estimate towards the
smaller carrier.

```
  bbi ──► gm_i ──► quad_i ──┐          ┌── coil (Q 8) + MIM ──┐
            ▲ caldac_i      ├──► rfp/rfn ─────────────────────┴──► 100 ohm load
  bbq ──► gm_q ──► quad_q ──┘     │
            ▲ caldac_q            └─► rfamp ─► detector ─► hold A/B ─► comparator ─► cmp
  lo_i, lo_q (square, 0 to vdd)                                                     │
  clk 20 MHz, rst_n ─► gustiq_cal ── codes, det_en, samp_a/b, az, latch ◄───────────┘
```

## 1 Results

The figures below come from the CI run of revision 10bf87c (`bash .ci/run` in
a fresh clone with an empty HOME), which is the circuit and benches of this
revision. The mixer core (`mixcore`, both transconductors and both quads) is
drawn, and every bench that holds it simulates its extraction with parallel
fingers merged (see section 5). Every other block is simulated from its
schematic. Mismatch rows ran 16 fixed-seed samples at each listed corner.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -30 C), ss_hot (1.62 V,
85 C) and ff_hot (1.98 V, 85 C).

| row | limit | worst figure | where | view | status |
|---|---|---|---|---|---|
| sideband (tx.sideband_dbm) | at least -22 dBm | -18.23 dBm | ss_hot | extracted core | met |
| sideband_suppression (tx.image_dbc) | at least 30 dB | 39.9 dB | tt, 16 samples | extracted core | met |
| carrier_before_trim (tx.carrier_dbc), stretch | at least 30 dB | 33.6 dB | tt, 16 samples | extracted core | met |
| dac_dnl (dac.dnl_lsb) | at most 0.5 LSB | 0.187 LSB | ss_cold, 16 samples | schematic | met |
| dac_monotonic (dac.monotonic) | 1 | 1 | every corner, 16 samples | schematic | met |
| detector_order (detector.correct) | 2 | 2 | every corner, 16 samples | schematic | met |
| supply_current (idd.supply_ma) | at most 14 mA | 8.81 mA | tt | extracted core | met |
| function_typical (top.carrier_dbc) | at least 40 dB | 50.9 dB | tt | extracted core | met |
| function (top.carrier_dbc) | at least 40 dB | 47.1 dB | ss_cold | extracted core | met |
| core_sideband (core.sideband_dbm) | at least -22 dBm | -18.21 dBm | ss_hot | extracted (core alone) | met |
| mixcore drc and lvs | zero errors, match | zero errors, match | layout | drawn | met |

The model rows (residual_carrier, settle, model_agreement), the logic bench
rows and the flow rows have no bench yet. They stand in `signoff/pending`,
which CI prints, together with every part of the specification that is not
built yet and the plan's targets that are not met. The two stated model
figures (offset_before_trim and offset_after_trim) have no limit, so they
stand under the model's own key there rather than as rows.

The whole-circuit run at each corner returned the codes below, beside the
zero of the carrier found from fixed-code runs of the same corner at idle
(offset study on the extracted core, `make study-offset CORE=extracted`).

| corner | returned I, Q | fixed-code optimum I, Q | settle clocks | carrier below sideband |
|---|---|---|---|---|
| tt | -4, 16 | -4.53, 16.07 | 59 | 50.9 dB |
| ss_cold | -4, 16 | -4.69, 15.98 | 59 | 47.1 dB |
| ss_hot | -4, 14 | -4.31, 14.22 | 56 | 52.0 dB |
| ff_hot | -4, 16 | -4.66, 16.28 | 59 | 51.2 dB |

The detector bench drives its path as the whole circuit does: the top
level's output network (coil, tuning capacitor a side to vss, next stage
50 ohm a side to a decoupled centre) and the quads' common-mode drain
currents at 8 and 16 GHz, measured at each corner by a fixed-code run of
the whole circuit. Its smallest held difference is 2.97 mV, in sample 3 at
ff_hot, against the plan's 3 mV. The crossed corners (slow devices with low
passives, fast devices at low supply or cold, typical devices with high or
low passives) are in `doc/crossed_corners.rst`. No block missed a row
there.

## 2 Getting started

On a fresh machine of this project's kind, one command sets up everything and
runs the main job, the power-up calibration and transmission of the whole
circuit on transistors at the typical corner, and prints its figures:

    make main

One command sets up everything and passes the tests (it runs the project's
tests and the whole sign-off, then prints the pending list):

    bash .ci/run

One bench at one corner runs with `make bench BENCH=detector CORNER=ss_hot`.

## 3 Tools

The project needs the `signoff` command, which judges every row of the
specification against the benches. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`. It also needs ngspice 45 with d_cosim and its
Icarus library, Icarus Verilog, Yosys, Python 3 with numpy and pytest, a
Python with the klayout module (`PYTHON_EXE`, by default /opt/eda/bin/python)
for the layout script, Magic, Netgen and KLayout for the checks of the drawn
core, and the sky130A kit under `PDK_ROOT`. `.ci/setup` installs what is
missing from Debian's packages and PyPI.

## 4 Repository

The sources are kept one block a file and one bench a file.

| folder | contents |
|---|---|
| ip/ | SPICE subcircuits: bias, coil, gm, quad, caldac, rfamp, detector, comparator, mixcore and the top level gustiq |
| rtl/ | gustiq_cal, the calibration search, and its d_cosim wrapper |
| layout/ | the klayout.db script of mixcore, its picture and the merge of the extraction's fingers |
| benches/ | ngspice decks (tx, dac, detector, idd, top, core) and the study decks, with the measurement scripts |
| signoff/ | the sign-off configurations (gustiq of kind models, mixcore of kind analog), the locked limits and the pending list |
| studies/ | the configuration of the crossed corners, run outside CI |
| tests/ | tests of the measurement code, the Icarus cases of the logic and the planted faults; cases/ |
| doc/ | design review table, crossed corners, design notes and the layout picture |

## 5 Verification

`bash .ci/run` installs what is missing, builds the calibration logic for
d_cosim, runs the project's tests, draws the mixer core and extracts it
(`make extract`), runs `signoff run` on every configuration in `signoff/`
and prints `signoff/pending`. The tests are the pytest suite of the
measurement code (spectrum, DNL, offset change and optimum, sign flip,
finger merge, logic case runner) and the Icarus cases of the calibration
search, which print `N passed, M failed`. Two search cases with a 1 LSB
comparator offset (five times the 0.2 LSB of the error budget) fail and are
listed as known misses in `tests/cases/logic_known_misses.txt`, so they do
not fail CI.

Two planted faults run after the main phase, each a patch in
`tests/faults/` applied to a copy of the project. In the DAC, bit 3's
cascode gate tied to the units' gate line must fail `dac_dnl`. In the
layout, the right pair of each quad drawn uncrossed must fail LVS.

`signoff/mixcore.toml` checks the drawn core alone: zero DRC errors in the
kit's KLayout deck and Magic's full rules, an LVS match against the
schematic, and the core bench (`benches/core.sp`, core with its coil,
tuning capacitors, 100 ohm next stage and bias, full-scale SSB) on Magic's
extraction at every corner. Magic writes each gate finger as its own
transistor, about six times the schematic's count, which made the
whole-circuit benches 1.35 times slower on a 40 ns slice of `idd` at tt.
`layout/merge_fingers.py` therefore merges parallel fingers into
multi-finger devices and keeps every capacitor, and `signoff/gustiq.toml`
names that netlist as the core's extraction. The same slice then ran as
fast as the schematic.

The table gives the time of each bench in that CI run, taken from the run
folders' file times. Each run is one ngspice thread and at most eight ran
at once on 8 cores, so a run's wall time stands for its CPU time.

| bench | runs | seconds, all runs | seconds, longest run |
|---|---|---|---|
| tx | 20 | 3931 | 232 |
| dac | 64 | 174 | 5 |
| detector | 64 | 5341 | 112 |
| idd | 1 | 362 | 362 |
| top | 4 | 13037 | 3373 |
| core (signoff/mixcore.toml) | 4 | 265 | 67 |

The whole CI run took 58 minutes (3491 s), inside the project's budget of
60. The whole-circuit run sets it: its four runs start first and the
longest took 56 minutes. It runs at about 0.95 CPU-seconds a simulated ns,
against 0.56 in the first cut, because the DAC's per-bit steering, the
rfamp's degenerated tails and the resistor-set biases added devices and
faster nodes. KLU gave the same output as Sparse and ran 1.12 times as
fast, and a larger maximum step ran slower. The model, agreement, logic and
flow benches still to come will not fit beside it until that run is
cheaper.

The whole-circuit bench `top` runs the logic in Icarus through d_cosim,
applies baseband offsets of about +6 LSB on I and -18 LSB on Q, calibrates
from reset, then sends the full-scale tone and measures the last two
baseband periods. It keeps the default reltol of 1e-3. At ss_cold on the
extracted core with a carrier near its trimmed level (codes I -5, Q +16,
`make study-reltol CORNER=ss_cold CORE=extracted`) the carrier was
61.91 dB below the sideband at reltol 1e-3 and 61.69 dB at 1e-4.

Studies run outside CI on one corner each (`make study-NAME CORNER=...`,
on the schematic, or on the merged extraction with `CORE=extracted`):

| study | what it prints | figures |
|---|---|---|
| headroom | plateau of the common sources, tail current, smallest tail margin over a full-scale cycle | tail margin 124, 75, 62 and 193 mV at tt, ss_cold, ss_hot and ff_hot; 1.196 mA a tail at tt (schematic) |
| offset | change of the carrier of the top bench's offsets from idle to full scale, on each axis, and the carrier's zero | at most 0.44 LSB on the schematic; 0.65 LSB on I at ss_cold on the extracted core, against the plan's 0.5 |
| sign | carrier of DAC code +0 against -0 on each axis | 0.007 LSB at tt and 0.006 LSB at ss_cold on the schematic, 0.003 LSB on the extracted core, against 0.25 |
| reltol | carrier near its trimmed level at reltol 1e-3 and 1e-4 | above |

What was not run: the model, agreement, logic and flow benches, which are
not built yet, and the two planted faults that belong to them. The noise of
the detector path is an estimate from `.noise` (network, rfamp and the
mixcore at idle with the LO held) that the detector bench injects as seeded
steps.
