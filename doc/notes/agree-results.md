# Agreement of the envelope model with the transistors

## 1 Bench

The agreement bench (benches/agree.py) fits the envelope model of a corner
from the model bench's own block runs, with the top bench's baseband
offsets (+7.3 mV on I, -22 mV on Q), and runs gustiq_cal against it for
the returned Q code. The whole modulator from ip/gustiq.spice (extracted
core, coil, 100 ohm next stage, LO switching, idle baseband at the same
offsets) is then stepped through I codes -24 to +24 at that Q code, 4 ns a
code after 8 ns at the first, and the carrier is read over the last
nanosecond of each code. The error is the worst difference in carrier
power over the codes whose transistor carrier is at least 6 dB above its
minimum.

## 2 Results

The table gives one run of `signoff sim signoff/gustiq.toml agree` at the
four corners, without mismatch, on the working tree after the detector's
bias diode was split in two, against the specification's limit of 1.5 dB.
The model's vector and law decks take a 10 ps maximum step and the
transistor sweep 5 ps.

| corner | error_db | codes compared | worst at I code | returned codes (I, Q) | transistor minimum, dBm | CPU s (block runs, sweep) |
|---|---|---|---|---|---|---|
| tt | 0.615 | 47 | -3 | -4, +16 | -69.6 | 30, 178 |
| ss_cold | 0.293 | 47 | -3 | -4, +16 | -72.6 | 29, 169 |
| ss_hot | 0.446 | 47 | -3 | -4, +14 | -70.6 | 28, 193 |
| ff_hot | 0.307 | 45 | -2 | -4, +16 | -66.9 | 29, 179 |

## 3 Step size

With a 20 ps maximum step in both the block runs and the sweep, ff_hot
gave 1.945 dB, worst at I code -3, and the other corners 0.31 to 0.53 dB.
One-off sweeps of I codes -8 to 0 at ff_hot (Q code +16, 8 ns before the
first code) then read the same code differently depending on the codes
before it, while each code held steady for 32 ns:

| maximum step | code time | I code -5 | I code -4 | I code -3 |
|---|---|---|---|---|
| 20 ps | 4 ns | -68.91 dBm | -69.35 dBm | -62.31 dBm |
| 20 ps | 8 ns | -69.88 dBm | -67.35 dBm | -61.52 dBm |
| 10 ps | 4 ns and 8 ns | -69.19 dBm | -67.72 dBm | -61.63 dBm |
| 5 ps | 4 ns and 8 ns | -68.84 dBm | -68.48 dBm | -62.04 dBm |

At 10 ps and 5 ps the two code times agree within 0.002 dB, so the
history came from the integration error of the 20 ps step, which is of the
size of a carrier near its minimum. The sweep now takes 5 ps and the
model's runs 10 ps, which costs the model about 5 s of CPU a run.

## 4 Planted fault

tests/faults/agree_dac_outputs_swapped.patch swaps the I DAC's outputs in
ip/gustiq.spice. The model's block runs do not include that file and are
unchanged, while every I code of the transistor sweep pulls the carrier
the other way. In a copy of the project with the patch applied, the bench
at tt gave an error of 21.63 dB (worst at I code -5, 47 codes compared).
The other corners were not run with the fault.

## Compiled model

The bench compared the transistors with a copy of the model's equations
in Python, so a slip in the Verilog-A (two I bit vectors swapped, for
example) left the error unchanged. The model's sweep is now an ngspice
run of the compiled model (benches/model_sweep.sp) through the same codes
and timing as the transistor sweep, with the top bench's offsets on the
model's baseband inputs, and its carrier nodes are read at the end of
each window. The model is fitted as the model bench fits it, at zero
baseband, so the offsets reach its carrier through the fitted gains, and
gustiq_cal returns the Q code against the model with the same offsets.

The first form of the model carried only the gains of the full-scale
tone. Its runs (`signoff sim signoff/gustiq.toml agree --samples 0`,
revision c75a4f4, extracted core) gave 1.093 dB at tt and 3.397 dB at
ss_cold, worst at I code -6, where the model's minimum lay about 0.3 LSB
off the transistors' on I. The top bench's -22 mV on Q reaches the carrier
through the small-signal gain, whose phase differs from the full-scale
gain's by about half a degree at tt. The model now keeps both gains and
moves from one to the other with the squared baseband amplitude, as its
leakage does. The table gives the nominal runs of revision b9d8cd5, which
made that change.

| corner | error_db | worst at I code | returned codes (I, Q) | transistor minimum, dBm |
|---|---|---|---|---|
| tt | 0.424 | -3 | -4, +16 | -69.6 |
| ss_cold | 0.223 | -6 | -4, +16 | -72.7 |
| ss_hot | 0.056 | -3 | -4, +14 | -70.6 |
| ff_hot | 0.204 | -2 | -4, +16 | -66.9 |

The tt run's sweep and parameters are kept in tests/cases, where a test
finds the same error from the compiled model and 10.5 dB with bits 3 and
4 of the I axis swapped in the model card. The fault that swaps the I
DAC's outputs in the top level (applied to a copy of revision 41ce5d3)
gave 24.6 dB at tt.
