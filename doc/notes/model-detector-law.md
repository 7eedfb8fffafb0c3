# Detector law of the model bench

## 1 Run

The law run (benches/model_law.sp) drives the rfamp and the detector
through the top level's output network. The quads are replaced by a 2 GHz
differential current and their common-mode current at 8 and 16 GHz, whose
amplitude and phase come from the same sample's vector run (the quads'
output currents at codes +0, +0). The carrier current of each level is the
level's peak voltage over the output impedance of the vector run, and the
power is then read from the simulated output itself.

The run starts with both samples low for 20 ns, so that the pair's gates
are refreshed, and hold A then tracks for 15 ns at -50 dBm to leave its
power-up level. It then tracks while the carrier steps through -54, -50,
-46, -38 and -26 dBm at the modulator output (10, 10, 10, 20 and 16 ns),
and takes two samples as probe A does, at -50 and -46 dBm. Hold A is read
against the dummy output (see the note on hold settling). The settled
level of each carrier level and the detector and hold time constants are
fitted to the whole record, and the law is then fitted to the settled
levels.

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

## 4 Probe range

The law was fitted from -54 to -46 dBm and used over the whole range
that the search visits. With the committed nominal parameters its
quadratic reached -0.03 V at 24 LSB from the optimum at tt and -1.2 V at
ss_cold, and turned over near 28 LSB at ff_hot, where the model's
decisions invert.

The run now spans -54 to -26 dBm, which covers every probe at the
estimate plus or minus 7 LSB with both axes inside the usable range, and
the law takes the form

    det_zero - det_span * r / (1 + r^det_shape)^(1/det_shape),  r = P / det_knee

which is linear in power below the knee and bends over to det_zero -
det_span above it. It is monotonic for any parameters, and the fit holds
its high-power limit between the rails. The fit fails (ExtractError) when
the settled levels turn back by more than 5 % of their swing, when the
law leaves the rails between -52 and -26 dBm, or when it misses its
points by more than 5 % of the swing.

The transistor detector saturates above about -40 dBm. In the nominal
model runs of revision 21f35a9 (extracted core, other blocks from their
schematics) hold A
against the dummy output falls by only 90 to 100 mV from -38 to -26 dBm
at tt, and not at all at ss_cold, where the settled levels at both powers
lie within 30 mV of vss and the law's limit is held at vss. The table
gives the settled levels and the fitted law.

| corner | -54 dBm | -50 dBm | -46 dBm | -38 dBm | -26 dBm | law misfit | held difference, -51 against -49 dBm |
|---|---|---|---|---|---|---|---|
| tt | 0.739 V | 0.712 V | 0.620 V | 0.125 V | 0.031 V | 4.7 mV | 27.3 mV |
| ss_cold | 0.667 V | 0.636 V | 0.443 V | -0.060 V | -0.034 V | 33 mV | 53.6 mV |

With mismatch the same happens further down. In a run of four ss_cold
samples (`--seed 1 --samples 4`, revision b134ced) three stopped in the
law fit, whose settled levels at -38 and -26 dBm lay 34 to 72 mV under
vss. Those levels settle with the dummy output's slow recovery, which the
model's single loaded time constant extrapolates too far, so a settled
level up to 0.1 V under vss is now taken at vss before the law is fitted;
further below, the fit still fails. The three samples' laws then missed
their points by 11 to 14 mV rms.

Two probes that both lie above about -40 dBm are therefore told apart by
little more than the comparator's offset. The top bench's offsets put the
first probes near -40 dBm, so the first decisions of a large leakage rest
on the least resolved part of the law. Whether the detector path should
reach further is a question for the detector's design.
