# Detector law of the model bench

## 1 Run

The law run (benches/model_law.sp) drives the rfamp and the detector
through the top level's output network. The quads are replaced by a 2 GHz
differential current and their common-mode current at 8 and 16 GHz, with
the amplitude and phase of the detector bench for the corner. The carrier
current of each level is the level's peak voltage over the output
impedance of the vector run, and the power is then read from the
simulated output itself.

The run starts with both samples low for 30 ns, so that the pair's gates
are refreshed, and then tracks on hold A while the carrier steps through
-54, -46, -50, -54, -50 and -46 dBm at the modulator output, 8 ns a level.
The carrier power of each LO period and hold A are fitted together: a
first-order low-pass of the law (linear and quadratic in power) on top of a
constant, a slope and exponentials of 10 and 40 ns for the settling from
power-up. The law's zero is the settling part at the end of the run, which
only shifts both held samples alike.

## 2 Length of the refresh

The table below gives the held difference that the fitted law predicts for
-49 against -51 dBm, for several refresh lengths at ss_cold sample 5
(extracted core, law deck alone, six levels of 8 ns, carrier current set
for 43 ohm).

| refresh | det_gain, 1/V | det_gain2, 1/V^3 | held difference | rms misfit |
|---|---|---|---|---|
| 6 ns | +2670 | -6.5e9 | 22.3 mV | 3.9 mV |
| 20 ns | -5957 | -5.55e9 | 26.7 mV | 4.1 mV |
| 30 ns | -7582 | -5.36e9 | 27.5 mV | 4.1 mV |
| 60 ns | -8558 | -5.24e9 | 27.9 mV | 4.2 mV |
| 400 ns | -8647 | -5.23e9 | 28.0 mV | 4.2 mV |

With 6 ns the settling and the law could not be told apart and the linear
term took the wrong sign. The earlier deck with every block and the
mixcore's own carrier gave 26.5 mV with 6 ns at the same sample. 30 ns
comes within 2 % of the settled law and costs about 2 s of CPU more than
6 ns.

## 3 Early failures

Two early forms of the detector run gave no usable law at ss_cold sample 5
(extracted core, every block simulated).

1. With hold A sampling from the start of the run, hold A sat at 1.62 V
   (vdd) throughout and did not move with the carrier.
2. With the logic's pattern (A and B for 50 ns each, then a refresh), the
   held levels rose from 0.25 V to about 0.8 V over the first 150 ns while
   the carrier was stepped by 4 dB, so a static law fitted to them mixed
   power-up with the response to power.

The square-law pair's gates are biased only through the refresh switches,
which are open while either sample is taken. With a sample high at the
operating point the gates have no DC path, the pair is off and the
detector output sits at vdd. After power-up the detector's bias and
coupling capacitors settle for hundreds of nanoseconds (the whole-circuit
bench waits 400 ns before its first decision), which the fit's settling
terms take up.
