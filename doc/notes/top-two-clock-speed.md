# Whole-circuit run time with two-clock decisions

The `top` run's CPU is almost all calibration, so its cost follows the number of calibration clocks. The two-clock search leaves the analog deck unchanged and cuts the clocks.

## Slice of calibration

Two copies of the `top` deck at tt (extracted core, every other block from its schematic, KLU, 10 ps maximum step, trtol 7, one thread each) differed only in the logic image: revision bd188e3 (three-clock decisions) and the two-clock logic. Both ran to 750 ns at the same time on this machine, beside other runs (load about 12 on 8 cores). The CPU time of each was read from the kernel when the run passed 550 ns and again at 750 ns. The slice from 550 to 750 ns holds the first decision's probe pair and the clock after it on both revisions.

| logic | CPU to 550 ns | CPU 550 to 750 ns | CPU a ns | time points in the slice |
|---|---|---|---|---|
| three-clock, bd188e3 | 582.2 s | 213.7 s | 1.068 s | 33630 |
| two-clock | 561.8 s | 214.1 s | 1.070 s | 33636 |

The ratio is 1.002, and the two runs took the same time points within 0.02 %. The first 550 ns, the same work on both, took CPU 3.6 % apart, and an earlier pair of the same decks under a heavier load took 911.1 s and 950.0 s to 750 ns, 4.3 % apart. That is the noise of a single comparison on this machine.

## Whole runs

At equal cost a nanosecond, the run scales with the simulated time from reset to 200 ns after cal_done. Both two-clock runs below ran beside other runs, and their CPU was read from the process table during the run, with the last minutes taken at the same rate, so it is an estimate.

| corner | clocks, three-clock logic | clocks, two-clock logic | simulated time ratio | two-clock run, CPU | wall |
|---|---|---|---|---|---|
| tt | 59 | 42 | 0.74 | about 3500 s | 62.4 min |
| ss_cold | 59 | 50 | 0.86 | about 4100 s | 74.0 min |

The three-clock figures are those of the CI run of revision d452bda.

## Settings

The same slice with `method=gear`, run 5 minutes after the pair above and overlapping it, took 209.4 s and 32044 time points, 2.2 % less CPU and 4.7 % fewer points than the two-clock run with the trapezoidal rule. The gain is smaller than the noise of one comparison, and no whole run with gear was made, so the present settings are kept.
