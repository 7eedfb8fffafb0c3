# Detector path noise at baseband

## What failed

The detector bench injected only the tap noise near 2 GHz, which the
square law turns into baseband. The square-law stage's and the
comparator pre-amplifier's own noise were left out. A noise run in the
sampling state also shows a larger term that nothing covered: the
amplifier's own baseband noise reaches the square-law gates while they
float.

## How it was found

`make study-detector-noise CORNER=...` (studies/detector_noise.sp,
schematic blocks, no mismatch). Each figure is an estimate from `.noise`
at the operating point of the sampling state, the rms on the held
difference with each frequency weighted by 4 sin^2(pi f dt): dt = 50 ns
from sample A to sample B for the detector, 25 ns from the end of
auto-zero to the latch for the comparator, whose noise at its second
stage's outputs is referred to its input by the gain at 10 MHz. The
figures below are for the hold capacitors of 0.25 pF.

| corner | path (amplifier and detector), uV | detector alone on quiet inputs, uV | comparator, uV | comparator gain |
|---|---|---|---|---|
| tt | 4301 | 644 | 329 | 17.8 |
| ss_cold | 2864 | 467 | 1036 | 20.8 |
| ss_hot | 2905 | 613 | 419 | 16.4 |
| ff_hot | 4680 | 721 | 363 | 11.3 |

## Cause

The square-law gates are tied to their bias only while neither sample is
taken, so that the switch charge and kT/C noise frozen on them cancel in
the held difference. While they float, the 300 fF coupling capacitors pass
the amplifier's baseband output noise to them almost whole. Its common
part moves both pair devices together, which det follows with the pair's
gain, and the dummy pair, whose gates return to vss, does not. A detector
on quiet inputs in the same deck gives only 0.47 to 0.72 mV.

## Fix

The detector bench now adds the detector's and the comparator's own
noise, from the table, as seeded steps of current into det, sized from
its own noise run (the same weighted integral for a unit current into
det). It prints path_noise_uv, the whole baseband figure of its own noise
run, beside the margins, and does not inject the amplifier's part.

Still open: the amplifier's baseband noise at the floating gates, about
3 to 5 mV rms on the held difference against the smallest margins of a
few mV at ff_hot. A dummy pair whose gates take the input common mode
through two capacitors each cut the figure from 3.9 to 1.2 mV in one
sample at tt, but loads each amplifier output with about 150 fF at
2 GHz. Lowering the amplifier's common-mode output noise at baseband is
the other route; which of its devices set that noise was not examined.
