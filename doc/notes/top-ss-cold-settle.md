# Whole-circuit calibration at ss_cold over its 46-clock target

## What failed

The `top` bench at ss_cold (extracted core, every other block from its schematic, two-clock logic) calibrated in 50 clocks against a target of 46. It returned I -5, Q +16 with cal_fail 0 and the carrier 61.56 dB below the sideband. The run at tt took 42 clocks.

## Cause

The decisions were read back from the output's 2 GHz phasor over the last 20 ns of each clock of the two runs, with the codes solved from the phasor steps of the first probe pair on each axis. The table lists the estimate at each decision.

| corner | I estimates | Q estimates | decisions | idle clocks | clocks |
|---|---|---|---|---|---|
| tt | 0, -8, -4, -6, -5, -4 | 0, 8, 16, 24, 20, 16, 18, 17, 16 | 15 | 4 | 42 |
| ss_cold | 0, -8, -4, -6, -5 | 0, 8, 16, 24, 20, 16, 12, 14, 16, 18, 17, 16 | 17 | 8 | 50 |

At tt every decision followed the larger of its two probes' output amplitudes. At ss_cold two decisions went against them, both on pairs about 0.5 dB apart whose hold A had last held a much lower level.

| decision | probe A | probe B | hold A before | moved |
|---|---|---|---|---|
| I at -5 | 2.196 mV | 2.066 mV | 0.343 mV | down, I stopped |
| Q at 16, first | 1.476 mV | 1.392 mV | 0.672 mV | down to 12 |
| Q at 16, second | 1.476 mV | 1.392 mV | 1.878 mV | up to 18 |

The same Q pair was decided both ways, and only the level that hold A came from differs. This points to the residue that hold A keeps of its previous level after its 25 ns sample, which is larger at the slow corner. The wrong Q decision was made with a 4 LSB step after I had stopped, so the three decisions that brought Q back took three clocks each.

## Fix

None in the logic. Both wrong decisions fall on differences far below the 2 dB that the detector path is specified to resolve, and the trim still ended 61.56 dB below the sideband. A hold A that settles further within its 25 ns sample at ss_cold would remove them.
