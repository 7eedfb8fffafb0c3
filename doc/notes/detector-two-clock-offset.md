# Held difference favours sample A with two-clock timing

## What failed

With the two-clock timing the detector bench's decision with sample B the
larger held far less than the one with sample A the larger. At ss_hot
with seed 10002 the two held differences were 30.17 mV (A larger) and
0.08 mV (B larger). Over four seeds the bench gave a smallest margin of
0.08 mV at ss_hot, 2.41 mV at ff_hot, 13.8 mV at tt and 22.9 mV at
ss_cold, always with B the larger. Four more seeds at ss_hot (20001 to
20004) gave 3.9 to 5.7 mV with B the larger against 29 to 34 mV with A
the larger.

## How it was found

Runs of the detector bench at ss_hot with seed 10002, schematic blocks:

| run | A larger (mV) | B larger (mV) |
|---|---|---|
| two-clock timing, present detector | 30.17 | 0.08 |
| the same, decisions in the other order (B larger first, -55 dBm next) | 23.64 | -5.55 |
| two-clock timing, 0.5 pF holds, 1.5 um sampling gates, 0.42 um refresh switches | 26.22 | 1.35 |
| two-clock timing, pre-amplifier coupling capacitors 200 fF | 29.98 | -0.10 |
| three-clock timing, present detector | 38.31 | 15.91 |

In the other order the first decision, B the larger, came out wrong, so
the offset does not come from the previous decision. Taking A larger as
S + d and B larger as S - d, the two-clock timing gives S of 9 to 15 mV
and d of about 15 mV, and the three-clock timing S of 27 mV and d of
11 mV. The two-clock timing mostly costs signal, and the offset toward A
that both timings have then decides.

## Cause

Not found. Sample A is now taken in the 25 ns after the square-law gates
stop being refreshed and sample B in the 50 ns after that, so the two
samples see the floating gates at different times. Auto-zero ends while
sample B still tracks, and the latch fires as sample B ends.

## Fix

Still open. The detector row is at risk at ss_hot and ff_hot with 16
samples.
