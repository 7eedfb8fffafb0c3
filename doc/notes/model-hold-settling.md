# Hold settling under two-clock decisions

## 1 What failed

With two-clock decisions the pre-amplifier still sees hold A until the
latch falls, so hold A may only start tracking the next probe in the
second half of its clock, and it then has 25 ns to settle. The model held
the hold time constant at 1 ns, so every held sample in the model was
settled, and the model could not show how much of the previous probe a
held sample keeps. Its comparator run also drove az and latch as the
three-clock logic did.

## 2 Cause

Hold A does not settle through its switch alone. Its capacitor loads the
detector node while it tracks, so it settles with the detector's load
resistor and both capacitors together. Both hold capacitors return to
the dummy output, which every step of a tracking hold kicks and which
then recovers through its own load. What the comparator later compares
is each hold voltage against the dummy output at the end of its sample.

## 3 Fix

The comparator run now follows the two-clock timing. The latch is high in
the first half of the clock after probe B, hold A's level moves only in
the second half of that clock, az is high in the first half of probe B,
and the decision is read 0.5 ns before the edge that ends the latch clock.

The law run reads hold A against the dummy output, taken at the dummy's
level at the end of the refresh. After the tracked law levels it takes
two samples as probe A does: 25 ns at rest on the new level, then 25 ns of
tracking. The model's detector now carries the load of a tracking hold
capacitor (hold_ratio times its own), and det_tau, hold_tau and
hold_ratio are fitted to the whole hold record together with the settled
level of each carrier level, a slope and two decaying exponentials for
the settling from power-up. A synthetic record with known time constants
and levels is recovered in the project's tests.

The table below gives the fit of the nominal model runs of revision
21f35a9 (`signoff sim signoff/gustiq.toml model --corner C --samples 0`,
block runs with the extracted core and every other block from its
schematic). The window figure
is the fraction of a step that the fitted model's hold A has covered at
the end of a 25 ns window. The hold error is the largest difference
between the model and the transistors at the end of the two probe A
samples.

| corner | det_tau | hold_tau | hold_ratio | loaded time constant | window | hold error |
|---|---|---|---|---|---|---|
| tt | 0.60 ns | 0.93 ns | 11.5 | 7.5 ns | 0.950 | 3.0 mV |
| ss_cold | 0.59 ns | 0.01 ns | 16.9 | 10.5 ns | 0.908 | 2.6 mV |

At ss_cold the fitted hold_tau lies below the record's 0.5 ns sampling,
so it is not resolved, and the hold's settling is carried by the loaded
time constant. A hold A that keeps 5 to 9 % of the previous probe is
therefore part of every model decision.
