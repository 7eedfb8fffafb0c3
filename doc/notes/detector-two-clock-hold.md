# Hold A too slow for two-clock decisions

## What failed

With two-clock decisions, sample A has only the second half of its
probe-A clock (25 ns), and the square-law gates are refreshed only in the
first half. A study with that timing at ss_cold showed hold A at 88.1 %
of a step from -45 to -51 dBm at the end of its window, so almost 12 % of
the previous probe's level was still held when the latch compared it.

## How it was found

`make study-detector-settle CORNER=ss_cold` (studies/detector_settle.sp,
schematic blocks, no mismatch, no common mode or injected noise). Probe-A
and probe-B clocks alternate with the logic's timing, two pairs at
-45 dBm and two at -51 dBm. Hold A's charge (its voltage against the
dummy output) at the end of the first -51 dBm window is compared with the
end of the second, which follows a window at the same level, so the gates
float for the same time before both.

| detector at ss_cold | hold A settled | det settled as the window opens |
|---|---|---|
| 1.5 um sampling gates, 0.5 pF holds, 0.42 um refresh switches | 88.1 % | 98.1 % |
| 4.5 um sampling gates, 0.25 pF holds, 1.5 um refresh switches | 98.1 % | 100.0 % |
| 4.5 um sampling gates, 0.35 pF holds, 1.5 um refresh switches | 95.0 % | 100.0 % |

With 0.35 pF the same study gave 98.4 % at tt, 97.8 % at ss_hot and
100.7 % at ff_hot.

## Cause

Hold A charges through the sampling gate and through both detector
loads, since it returns to the dummy output. At 1.62 V and -30 C the
gate conducts poorly with det near 0.9 V, which put the time constant
near 12 ns where the 8.8 ns of tt had been designed for a whole clock. The
minimum refresh switches also left the gates a few millivolts short of
their bias after 25 ns, which det carries with the pair's gain.

## Fix

Sampling gates of 4.5 um with 2.25 um dummies, hold capacitors of
0.35 pF and refresh switches of 1.5 um. The kT/C noise of a hold rises
to about 0.1 mV rms, small beside the noise table of the detector bench.

The hold capacitors stop at 0.35 pF because the offset toward sample A,
described in the note "Held difference favours sample A with two-clock
timing", grew as they shrank. On the detector bench's ff_hot sample with
the least margin (seed 10002), half the difference between the two
decisions' held differences, which is that offset, times the hold
capacitance stayed at 1.3 to 1.4 fC, as a fixed charge on one hold would.
The compare window's select switches, which now change over while hold B
still tracks, are one candidate.

| holds | held A over B, B over A (mV) |
|---|---|
| 0.5 pF, 1.5 um gates, 0.42 um refresh switches | 8.45, 3.27 |
| 0.35 pF | 10.92, 2.73 |
| 0.25 pF | 12.12, 1.60 |
| 0.25 pF, 0.42 um refresh switches | 11.31, 1.66 |

Balancing the select switches' charge on inp, or opening the compare
window only after sample B ends, should remove it; neither was tried.

The first decision after the wait is not covered by the study: hold A
then starts from whatever level it kept through power-up, with no earlier
window at the probe's level, and keeps up to 5 % of the difference at
ss_cold. Keeping samp_a high through the last clock of the wait would
give hold A the first probe's level before its first window.
