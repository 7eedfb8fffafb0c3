# Whole-circuit run far past its time target

The first `top` run at tt did not finish in 50 minutes and was stopped. Runs
of 20 to 40 ns of the same deck, one thread each, gave the rates below.

| netlist and options | CPU seconds a ns |
|---|---|
| mixcore and bias only, stand-ins for the other blocks, reltol 1e-4 | 0.27 |
| every block on transistors, reltol 1e-4 | 2.1 |
| every block on transistors, reltol 1e-3 | 1.0 |
| matched fingers as one multi-finger device, reltol 1e-3 | 0.56 |

## Cause

The step is held near 2 ps by the truncation error at the 40 ps LO edges,
so the cost is the number of device evaluations a step. The calibration
DAC (31 unit instances each) and the transconductor's finger instances made
up a third of the devices. A smooth LO with the same edges and a larger
maximum step did not help, since the step is set by the error and not by
the source's breakpoints.

## Fix

Every group of matched fingers that forms one device (a DAC bit, a tail, an
input device, a switch) is one instance with nf fingers. Its mismatch scales
with its whole area, as the sum of separate units would, and the dac bench
still holds DNL within 0.19 LSB at ss_cold over 16 samples. The whole-circuit
bench keeps the default reltol of 1e-3: the tx bench at tt gave the carrier
within 0.01 dB and the sideband within 0.005 dB of a run at 1e-4.

## Solver and step

A 100 ns slice of the `top` deck at ss_cold (schematic, the first cut's
blocks, one thread, one-off runs whose decks are not kept) was timed with
each setting. The output's 2 GHz phasor over the
last 50 ns was compared with the Sparse run.

| solver and maximum step | CPU seconds | phasor against Sparse |
|---|---|---|
| Sparse, 5 ps | 66.2 | reference (3.498 mV) |
| KLU, 5 ps | 59.4 | equal to 1e-10 |
| KLU, 10 ps | 71.0 | 0.06 % larger, 0.08 degrees |
| KLU, 20 ps | 72.0 | 0.04 % larger, 0.10 degrees |

The bench now selects KLU and keeps the 5 ps maximum step. A larger step
was slower, because more steps were rejected at the LO edges.

## Truncation tolerance with the logic in the deck

ngspice cuts trtol from its default of 7 to 1 in any deck that holds
XSPICE devices, and the whole-circuit deck holds the logic's bridges and
d_cosim. Every other deck of the project keeps 7. Runs of the first 20 ns
of the `top` deck at tt (extracted core, one thread, one-off copies of the
deck) gave:

| trtol and maximum step | accepted and rejected steps | CPU seconds |
|---|---|---|
| 1 (ngspice's cut), 5 ps | 5297, 481 | 25.0 |
| 7 (`set xtrtol=7`), 5 ps | 4968, 0 | 23.1 |
| 7, 10 ps | 3050, 321 | 15.2 |
| 7, 20 ps | 2418, 394 | 13.9 |

The reltol study's trimmed carrier at ss_cold (extracted core, codes I -5,
Q +16, a deck without the logic, so trtol 7) was 61.91 dB below the
sideband with a 5 ps maximum step, 61.61 dB with 10 ps and 70.61 dB with
20 ps, so 20 ps is too coarse for the trimmed carrier. The sign-off
configuration now sets `xtrtol` to 7 and the `top` deck's maximum step is
10 ps. The whole run at tt then took 2539 s against 3372 s in the CI run
of revision 10bf87c (both beside other runs on the same 8 cores) and gave
the same codes (-4, +16) and settle (59 clocks), with the carrier
50.74 dB below the sideband against 50.93 dB.

The same run with `method=gear` took 2295 s and gave the same codes and
settle, with the carrier 50.69 dB below the sideband and the sideband
0.05 dB lower (-16.93 against -16.88 dBm). The gain was within what the
machine's load moves between runs, so the trapezoidal rule is kept.
