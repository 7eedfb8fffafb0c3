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

RESULTS_TABLE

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

VERIFICATION
