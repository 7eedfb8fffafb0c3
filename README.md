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

The figures below come from the CI run of revision d452bda (`bash .ci/run`
in a fresh clone with an empty HOME). The mixer core (`mixcore`, both
transconductors and both quads) is drawn, and every bench that holds it
simulates its extraction with parallel fingers merged (see section 5).
Every other block is simulated from its schematic. Mismatch rows ran
fixed-seed samples at each listed corner. The corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -30 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V,
85 C). The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the
full characteristics with minimum, typical and maximum over the corners.

| row | limit | worst figure | where | view | status |
|---|---|---|---|---|---|
| sideband (tx.sideband_dbm) | at least -22 dBm | -18.24 dBm | ss_hot | extracted core | met |
| sideband_suppression (tx.image_dbc) | at least 30 dB | 39.9 dB | tt, 16 samples | extracted core | met |
| carrier_before_trim (tx.carrier_dbc), stretch | at least 30 dB | 33.6 dB | tt, 16 samples | extracted core | met |
| dac_dnl (dac.dnl_lsb) | at most 0.5 LSB | 0.187 LSB | ss_cold, 16 samples | schematic | met |
| dac_monotonic (dac.monotonic) | 1 | 1 | every corner, 16 samples | schematic | met |
| detector_order (detector.correct) | 2 | 2 | every corner, 16 samples | schematic | met |
| supply_current (idd.supply_ma) | at most 14 mA | 8.83 mA | tt | extracted core | met |
| function_typical (top.carrier_dbc) | at least 40 dB | 50.7 dB | tt | extracted core | met |
| function (top.carrier_dbc) | at least 40 dB | 47.1 dB | ss_cold | extracted core | met |
| residual_carrier (model.residual_dbc) | at least 40 dB | 45.7 dB | ss_hot sample 31 (median 53.0 dB), 40 samples a corner | model | met |
| settle (model.settle_clocks) | at most 512 clocks | 62 (median 56) clocks | 40 samples a corner | model | met |
| offset_before_trim, offset_after_trim (model), stated | none | before 0.43 to 9.30 mV (median 4.27), after 0.15 to 1.90 mV (median 0.95) | 40 samples a corner | model | stated |
| model_agreement (agree.error_db) | at most 1.5 dB | 0.611 dB | tt (0.286 to 0.611 over the corners) | model and extracted core | met |
| logic_bench (logic.failures) | 0 | 0 of 62 cases, 2 listed misses | tt | model with the logic | met |
| logic_reset (logic.reset_unknowns) | 0 | 0 | tt | Icarus | met |
| flow_route (flow.route_violations) | 0 | 0 | routed | sky130hd | met |
| flow setup and hold slack, slow and fast | at least 0 ns | setup 0.127 ns slow, 10.54 ns fast; hold 0.739 ns slow, 0.167 ns fast | 5 % derate | sky130hd, routed | met |
| core_sideband (core.sideband_dbm) | at least -22 dBm | -18.21 dBm | ss_hot | extracted (core alone) | met |
| mixcore drc and lvs | zero errors, match | zero errors, match | layout | drawn | met |

The whole-circuit run at each corner returned the codes below, beside the
zero of the carrier found from fixed-code runs of the same corner at idle
(offset study on the extracted core, `make study-offset CORE=extracted`,
revision 10bf87c).

| corner | returned I, Q | fixed-code optimum I, Q | settle clocks | carrier below sideband |
|---|---|---|---|---|
| tt | -4, 16 | -4.53, 16.07 | 59 | 50.7 dB |
| ss_cold | -4, 16 | -4.69, 15.98 | 59 | 47.1 dB |
| ss_hot | -4, 14 | -4.31, 14.22 | 56 | 51.8 dB |
| ff_hot | -4, 16 | -4.66, 16.28 | 59 | 50.8 dB |

One plan target is not met and stands in `signoff/pending`, which CI
prints: the change of an offset's carrier from idle to full scale is
0.65 LSB on I at ss_cold on the extracted core against the design target
of 0.5 LSB (design review, section 2).
The residual row of the model, which judges every sample on its
full-scale leakage vector, is met.

## 2 Getting started

On a fresh machine of this project's kind, one command sets up everything and
runs the main job, the power-up calibration and transmission of the whole
circuit on transistors at the typical corner, and prints its figures. It
takes about 37 minutes on one core (its simulation took 2146 s at revision
d452bda):

    make main

The envelope model's calibration at every corner, from the committed
nominal parameters in `model/params`, takes a few seconds:

    make model-quick

One command sets up everything and passes the tests (it runs the project's
tests and the whole sign-off, then prints the pending list), in about
57 minutes on 8 cores:

    bash .ci/run

One bench at one corner runs with `make bench BENCH=detector CORNER=ss_hot`.

## 3 Tools

The project needs the `signoff` command, which judges every row of the
specification against the benches. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`. It also needs ngspice 45 with d_cosim and its
Icarus library, Icarus Verilog, Yosys, OpenVAF, OpenROAD with the
OpenROAD flow scripts (`FLOW_HOME`, by default /opt/orfs/flow), Python 3
with numpy, matplotlib and pytest, a Python with the klayout module
(`PYTHON_EXE`, by default /opt/eda/bin/python) for the layout script,
Magic, Netgen and KLayout for the checks of the drawn core, and the sky130A
kit under `PDK_ROOT`. `.ci/setup` installs what is missing from Debian's
packages and PyPI.

## 4 Repository

The sources are kept one block a file and one bench a file.

| folder | contents |
|---|---|
| ip/ | SPICE subcircuits: bias, coil, gm, quad, caldac, rfamp, detector, comparator, mixcore and the top level gustiq |
| rtl/ | gustiq_cal, the calibration search, and its d_cosim wrapper |
| model/ | the Verilog-A envelope model, its parameter extraction, the R5 and quick cases and the committed nominal parameters |
| flow/ | the OpenROAD flow configuration of gustiq_cal and its script |
| layout/ | the klayout.db script of mixcore, its picture and the merge of the extraction's fingers |
| benches/ | ngspice decks (tx, dac, detector, idd, top, core), the command benches (model, agree, logic) and the study decks, with the measurement scripts |
| signoff/ | the sign-off configurations (gustiq of kind models, mixcore of kind analog), the locked limits and the pending list |
| studies/ | the configuration of the crossed corners, run outside CI |
| tests/ | tests of the measurement code, the logic's reset test and the planted faults; cases/ |
| doc/ | datasheet, its plot script and plots, design review table, crossed corners and design notes |

## 5 Verification

`bash .ci/run` installs what is missing, builds the calibration logic for
d_cosim and the envelope model (OpenVAF), runs the project's tests, draws
the mixer core and extracts it (`make extract`), runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`. The tests are the
pytest suite of the measurement code (spectrum, DNL, offset change and
optimum, sign flip, finger merge, model fits and agreement, logic case
reader and judge, flow report reader, plots), Yosys's synthesis check of
the logic and the logic bench.

The model bench fits the envelope model of each corner and mismatch sample
from three short transistor runs (the DAC's carrier vectors and the
leakage at idle and at full scale with the LO switching, the detector law,
and the comparator threshold under the logic's timing), then runs
gustiq_cal against it through d_cosim. The agreement bench compares that
model with the whole modulator on transistors, stepped over the I code at
the returned Q code. The logic bench runs gustiq_cal around the model
through 61 search cases (the optimum at and beyond the clamp on each
axis and both, comparator offsets, `cmp` stuck at 0 and 1, resets during
calibration, leakage at several angles) and the Icarus reset test. Two
cases with a 1 LSB comparator offset (five times the 0.2 LSB of the error
budget) fail and are listed misses in `tests/cases/logic_known_misses.txt`.
The flow script runs the stock OpenROAD flow on sky130hd and times the
routed logic at the slow and fast corners with a 5 % derate.

Four planted faults run after the main phase, each a patch in
`tests/faults/` applied to a copy of the project. In the DAC, bit 3's
cascode gate tied to the units' gate line must fail `dac_dnl`. In the top
level, the I DAC's outputs swapped must fail `model_agreement`, since the
closed loop still trims it on transistors while the model's block runs do
not include the top level. In the logic, `cal_fail` no longer raised at the
clamp must fail `logic_bench`. In the layout, the right pair of each quad
drawn uncrossed must fail LVS.

`signoff/mixcore.toml` checks the drawn core alone: zero DRC errors in the
kit's KLayout deck and Magic's full rules, an LVS match against the
schematic, and the core bench (`benches/core.sp`, core with its coil,
tuning capacitors, 100 ohm next stage and bias, full-scale SSB) on Magic's
extraction at every corner. Magic writes each gate finger as its own
transistor, about six times the schematic's count, which made the
whole-circuit benches 1.35 times slower on a 40 ns slice of `idd` at tt.
`layout/merge_fingers.py` therefore merges parallel fingers into
multi-finger devices and keeps every capacitor, and `signoff/gustiq.toml`
names that netlist as the core's extraction.

The table gives the time of each bench in the CI run of revision d452bda,
taken from the run folders' file times. Each run is one ngspice thread (a
command bench runs its simulations one after another) and at most eight
ran at once on 8 cores, so a run's wall time stands for its CPU time.

| bench | runs | seconds, all runs | seconds, longest run |
|---|---|---|---|
| top | 4 | 8556 | 2278 |
| flow | 1 | 309 | 309 |
| logic | 1 | 26 | 26 |
| agree | 4 | 554 | 151 |
| tx | 20 | 1394 | 84 |
| model | 160 | 5405 | 48 |
| detector | 64 | 5910 | 108 |
| dac | 64 | 220 | 7 |
| idd | 1 | 180 | 180 |

The whole CI run took 57 minutes (3392 s), within the project's budget of
60. Its sign-off of the benches took 2977 s, the three faults of gustiq
304 s after them, and the rest (setup, tests, extraction and the mixcore
sign-off) 111 s. The run of revision 7271b5b, before the benches' steps
and spans were cut, took 3664 s (the note on the CI run time gives the
cuts and their checks).

The whole-circuit bench `top` runs the logic in Icarus through d_cosim,
applies baseband offsets of about +6 LSB on I and -18 LSB on Q, calibrates
from reset, then sends the full-scale tone and measures one baseband
period after 100 ns of settling. It keeps the default reltol of 1e-3, with trtol 7
(`xtrtol` in the sign-off configuration, since ngspice cuts trtol to 1 in
a deck with XSPICE devices) and a maximum step of 10 ps. At ss_cold on the
extracted core with a carrier near its trimmed level (codes I -5, Q +16,
`make study-reltol CORNER=ss_cold CORE=extracted`) the carrier was
61.91 dB below the sideband at reltol 1e-3 and 61.69 dB at 1e-4, and
61.61 dB with a 10 ps step.

Studies and cases run outside CI (`make study-NAME CORNER=...` on the
schematic, or on the merged extraction with `CORE=extracted`; `make
model-r5`; `make flow`):

| study | what it prints | figures |
|---|---|---|
| headroom | plateau of the common sources, tail current, smallest tail margin over a full-scale cycle | tail margin 124, 75, 62 and 193 mV at tt, ss_cold, ss_hot and ff_hot; 1.196 mA a tail at tt (schematic) |
| offset | change of the carrier of the top bench's offsets from idle to full scale, on each axis, and the carrier's zero | at most 0.44 LSB on the schematic; 0.65 LSB on I at ss_cold on the extracted core, against the target of 0.5 |
| sign | carrier of DAC code +0 against -0 on each axis | 0.007 LSB at tt and 0.006 LSB at ss_cold on the schematic, 0.003 LSB on the extracted core, against 0.25 |
| reltol | carrier near its trimmed level at reltol 1e-3 and 1e-4 | above |
| model-r5 | residual at ss_hot with the comparator threshold at the detector row's edge and +0.5 LSB of DNL at the MSB, 98 leakage cases | worst 40.38 dBc (model, revision 21e5c54), about 2 minutes |
| model-quick | the model's calibration at every corner from `model/params` | 64.0 to 64.8 dBc at nominal leakage, about 3 s |

What was not run in CI: the studies above, the crossed corners
(`doc/crossed_corners.rst`) and `make main`. The noise of the detector path
is an estimate from `.noise` (network, rfamp and the mixcore at idle with
the LO held) that the detector bench injects as seeded steps.
