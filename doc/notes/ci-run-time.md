# CI past its 60-minute budget

## What failed

The clean-clone CI run of revision 7271b5b (empty HOME, 8 cores, nothing
else running) passed, but took 3664 s, 64 s over the project's budget of
60 minutes. Its sign-off of the benches took 3088 s, the three faults of
gustiq 446 s after it, and the mixcore sign-off about 100 s.

## Cause

Taken from the run folders' file times of that run:

- The benches cost 23326 CPU seconds. Eight runs at a time, that is
  2916 s, and a list schedule of the runs in the order that the sign-off
  starts them (the order of the rows in the locked limits) gives 3082 s,
  within 6 s of the run.
- The supply bench's one run (225 s) is started last, after the 64 DAC
  runs, and ran alone for its last 190 s.
- The agreement fault reruns the agreement bench at four corners, two at a
  time, so it added two of its runs (each 225 s) after the benches.
- The four whole-circuit runs (2100 to 2218 s) are the floor of the bench
  sign-off; the detector (6134 CPU s), the model (5058) and tx (2006) are
  what fills the other cores.

## Runs

Each setting below was tried on copies of that run's decks (schematic and
extracted core as in the run, one thread each, three to eight runs at once
on 8 cores, the sign-off's ngspice settings) and compared with the run's
own figures.

| bench | change | time | figures against the 7271b5b run |
|---|---|---|---|
| tx | maximum step 5 ps to 10 ps | 90 s to 65 s (tt sample 9) | sideband, image and carrier within 0.01 dB on the worst samples (tt samples 8 and 9) and the sideband within 0.01 dB at ss_hot; in the CI run of revision d452bda the images and carriers of the four corners, 63 dB or more below the sideband, moved by up to 1.5 dB (ss_cold image 77.6 to 76.1 dB), and the counter-intermodulation, 43 to 51 dB below it, by up to 1.0 dB (tt 49.0 to 50.0 dB) |
| detector | maximum step 20 ps to 30 ps | about 80 % | held differences 0.11 to 0.43 mV apart on the four samples with the least margin, decisions the same (note on the detector bench's run time) |
| detector | KLU | 90 % | not usable: ngspice's noise analysis does not run with KLU, so the noise is left out |
| idd | start-up 200 ns to 100 ns | 350 ns to 250 ns simulated | mean over the cycle from 100 ns 8.828 mA, against 8.830 mA from 200 ns and 8.814 mA from 50 ns |
| top | transmit one baseband period after 100 ns, not two | 100 ns less a run | carrier within 0.03 dB at every corner, from the run's own waveforms |
| agree | 2.5 ns a code, not 4 ns | sweep 200 ns to 128 ns | a window ending 2.5 ns after a code change within 0.022 dB of one ending at 4 ns (ss_cold; 0.010 dB at tt), codes above -60 dBm |

Also tried and not taken:

- Tone points of 1.5 ns in the model's vector run. The full-scale carrier
  came within 0.035 LSB, but the image read 3 dB higher, and only 7 % of
  that run would be saved.
- A detector bench whose decisions start 250 or 300 ns earlier than the
  logic's (5 or 6 fewer clocks of wait), on copies of the decks of the CI
  run of revision d452bda with the noise source at zero (ff_hot sample 3,
  ss_hot sample 11, tt sample 11, ss_cold sample 10). The path had not
  powered up: the rfamp drew 0.02 to 1.4 mA in the first 150 ns against
  2.1 to 4.1 mA from 300 to 400 ns, and 10 of the 16 decisions went wrong
  against none in the full deck. The wait is the circuit's, and the bench
  keeps it. In the full deck, again without noise, the rfamp's current
  came within 3 % of its final value 300 ns after the start at ss_cold
  (sample 10, 2.17 mA) and 200 ns after it at ff_hot (sample 3, 4.14 mA),
  so the first sample at 400 ns has about two clocks to spare.

## Fix

The five changes of the table that are taken. The same list schedule with
the run times scaled by the measured ratios gives 2731 s for the benches,
and the agreement fault about 310 s.

## Result

The clean-clone CI run of revision d452bda, with these settings, took
3392 s (57 minutes) and passed, SIGNOFF PASS for gustiq and mixcore. Its
benches took 2977 s against the 2731 s forecast, because each run cost
more CPU under the full load of 8 runs than in the lighter trials:
detector 5910 CPU seconds (against 6134 before), model 5405 (5058), top
8556 (8366), tx 1394 (2006), agree 554 (917), idd 180 (225). The
agreement fault took 304 s. The README's table gives each bench.

## Two-clock decisions

A clean-clone CI run of revision bd188e3 on the review's machine took
114 minutes, against CI's limit of 120, so the sign-off's main phase was
to come to 0.75 of that revision's on the same machine. A side-by-side run
of revision bd188e3's CI on this project's 8-core machine was started and
stopped after 40 minutes, because other simulations shared the machine
and its figures would not have been those of a quiet machine.

The clean-clone CI run of revision 301d799 (empty HOME, a copy of the
shared folder beside the clone, nothing else running) placed its machine
with the slower of the two: its tx runs took up to 177 s. Its main phase
took 4819 s, 0.84 of the 5724 s of revision bd188e3 on the review's
machine, against the target of 0.75. The four faults of gustiq took 505 s
after it and the rest (setup, tests, extraction, mixcore sign-off) 197 s,
so the whole run took 5521 s (92 minutes) and 37918 s of CPU, over the
90-minute budget for this machine.

| bench | CPU s, revision 301d799 | CPU s, revision d452bda on the faster machine | ratio |
|---|---|---|---|
| top | 12822 | 8556 | 1.50 |
| model | 10235 (164 runs) | 5405 (160 runs) | 1.89 |
| detector | 8216 | 5910 | 1.39 |
| tx | 2886 | 1394 | 2.07 |
| agree | 1060 | 554 | 1.91 |

The tx bench is the same deck in both runs, with the wire loads added in
revision 301d799 (8 % more CPU at tt, side by side), so this machine ran
about 1.9 times as long as the faster one. Against that factor the
whole-circuit runs cost 0.79 (42 to 43 clocks of calibration against 56 to
59) and the detector bench 0.73, while the model and agreement benches cost
the same. The model bench is now the largest cost after the whole-circuit
runs.

In that run the model bench stopped in ff_hot sample 18: the fit of the
hold's settling found its best loaded time constant at 1 ns, the fast end
of its grid. The grid now reaches four steps further down. Refitted from
that run's own law records, the 160 samples and four nominal runs kept
their fitted constants except ff_hot samples 10 and 18. The model bench at
ff_hot with all 40 samples, rerun with the wider grid
(`signoff sim signoff/gustiq.toml model --corner ff_hot`, revision
9d3416e), gave a value in every sample: residual 48.14 to 71.68 dB, settle
32 to 45 clocks, samples 1 to 3 the same as in the CI run, sample 10
49.06 dB as in the run and sample 18 50.85 dB.
