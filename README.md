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

The figures below come from the schematic (no block is drawn yet) and were
made by the whole CI run of revision 6cb3834 (`bash .ci/run` in a fresh
clone with an empty HOME), whose circuits and benches are those of this
revision. Mismatch rows ran 16 fixed-seed samples at each listed corner.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -30 C), ss_hot (1.62 V,
85 C) and ff_hot (1.98 V, 85 C).

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| sideband (tx.sideband_dbm) | at least -22 dBm | -17.80 dBm | ss_hot | met |
| sideband_suppression (tx.image_dbc) | at least 30 dB | 37.8 dB | tt, 16 samples | met |
| carrier_before_trim (tx.carrier_dbc), stretch | at least 30 dB | 36.3 dB | tt, 16 samples | met |
| dac_dnl (dac.dnl_lsb) | at most 0.5 LSB | 0.187 LSB | ss_cold, 16 samples | met |
| dac_monotonic (dac.monotonic) | 1 | 1 | every corner, 16 samples | met |
| detector_order (detector.correct) | 2 | 2 | every corner, 16 samples | met |
| supply_current (idd.supply_ma) | at most 14 mA | 9.76 mA | tt | met |
| function_typical (top.carrier_dbc) | at least 40 dB | 41.2 dB | tt | met |
| function (top.carrier_dbc) | at least 40 dB | 36.5 dB | ss_cold | not met (42.9 at ss_hot, 42.5 at ff_hot), pending: the detector is saturated by the quads' common mode |

The model rows (residual_carrier, settle, model_agreement), the logic bench
rows and the flow rows have no bench yet. They stand in `signoff/pending`,
which CI prints, together with every part of the specification that is not
built yet. The two stated model figures (offset_before_trim and
offset_after_trim) have no limit, so they stand under the model's own key
there rather than as rows.

The detector bench also prints the held difference for each order. In that
run its smallest margin was 2.2 mV (ff_hot) and 14.2 mV at ss_hot, with an
rfamp gain of 32.2 to 33.2 dB at 2 GHz at ss_hot. An earlier run of the same
bench at tt without mismatch, with -50.0 against -50.6 dBm, decided both
orders correctly with held differences of 3.9 and 5.0 mV.

The detector bench drives its network with a purely differential carrier.
In the whole circuit the quads' common mode at 8 and 16 GHz reaches the
square-law stage and saturates it at every corner, which is why the search
at ss_cold ended about 3 LSB from the optimum on both axes. The design note
on the detector swamped by the quads' common mode gives the runs, the fix
that was tried and why it is not in yet; the case stands in
`signoff/pending` as cm_rejection.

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
Icarus library, Icarus Verilog, Yosys, Python 3 with numpy and pytest, and
the sky130A kit under `PDK_ROOT`. `.ci/setup` installs what is missing from
Debian's packages and PyPI.

## 4 Repository

The sources are kept one block a file and one bench a file.

| folder | contents |
|---|---|
| ip/ | SPICE subcircuits: bias, coil, gm, quad, caldac, rfamp, detector, comparator, mixcore and the top level gustiq |
| rtl/ | gustiq_cal, the calibration search, and its d_cosim wrapper |
| benches/ | ngspice decks (tx, dac, detector, idd, top, offset study) and the measurement scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code and the Icarus cases of the logic; cases/ and fixtures/ |
| doc/ | design review table and design notes |

## 5 Verification

`bash .ci/run` installs what is missing, builds the calibration logic for
d_cosim, runs the project's tests, runs `signoff run` on every configuration
in `signoff/` and prints `signoff/pending`. The tests are the pytest suite of
the measurement code (spectrum, DNL, offset change, logic case runner) and
the Icarus cases of the calibration search, which print `N passed, M failed`.
Two search cases with a 1 LSB comparator offset (five times the 0.2 LSB of
the error budget) fail and are listed as known misses in
`tests/cases/logic_known_misses.txt`, so they do not fail CI.

The table gives the wall time of each bench in those runs,
taken from the run folders' file times, one ngspice thread a run on 8 cores.

| bench | runs | seconds, all runs | seconds, longest run |
|---|---|---|---|
| tx | 20 | 4285 | 224 |
| dac | 64 | 73 | 2 |
| detector | 64 | 3279 | 59 |
| idd | 1 | 180 | 180 |
| top | 4 | 9730 | 2512 |

The whole CI run took 16 minutes up to the start of `top`. The four `top`
runs of this revision took 36 to 42 minutes each (settle 50 to 59 clocks,
cal_fail 0 at every corner), so CI takes about an hour on 8 cores.

The whole-circuit bench `top` runs the logic in Icarus through d_cosim,
applies baseband offsets of about +6 LSB on I and -18 LSB on Q, calibrates
from reset, then sends the full-scale tone and measures the last two
baseband periods. It keeps the default reltol of 1e-3; at tt the tx bench
gave the carrier within 0.01 dB of a run at 1e-4. The design notes in
`doc/notes/` record how the rate of this bench was brought from 2.1 to
0.56 CPU seconds a simulated ns.

A study of the transconductor's headroom (`make study-offset CORNER=...`)
applies a 26 mV baseband offset and compares its carrier at idle and with
the full-scale tone. It gave 20.0 LSB and a change of 0.25 LSB at tt, and
22.4 LSB and 0.11 LSB at ss_cold (schematic, the kit's process corner with
typical resistors and capacitors). The tx bench prints the smallest
saturation margins over a full-scale cycle: the tail keeps 64 mV at tt,
18.6 mV at ss_cold and -0.9 mV at ss_hot, and the input devices enter triode
(-90 to -204 mV) in the common-source dip at each LO crossing. Both are open
and stand in the design review table.

What was not run: the model, agreement, logic and flow benches, the planted
faults and the layout, none of which is built yet. The noise of the
detector path is an estimate from `.noise` that the detector bench injects
as seeded steps.
