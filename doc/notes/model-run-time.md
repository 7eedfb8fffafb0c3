# Run time of the model bench

## 1 Budget

One run of the model bench simulates the blocks of one corner and one
mismatch sample, fits the envelope model and runs gustiq_cal against it.
The design target is 30 s of CPU a run, because the
residual row runs 40 samples at four corners (160 runs) inside the CI's
time.

## 2 Decks

Each deck holds only the blocks that its quantity depends on (see the note
on the mismatch draw of the block runs for the order). The table below
gives the simulated span of each.

| part | deck holds | simulated |
|---|---|---|
| carrier vectors | bias, mixcore, both caldacs, tuning capacitors, coil, next stage, LO switching | 4 ns at zero, 22 codes of 1.5 ns, 2 returns of 0.5 ns, 1.5 ns at zero, 2 offset steps of 1.5 ns, 8 tone points of 2 ns (64.5 ns) |
| detector law | bias, tuning capacitors, rfamp, detector, coil, next stage, injected carrier and common mode | 30 ns refresh, six levels of 8 ns (78 ns) |
| comparator threshold | bias, comparator | one settling decision and two passes of 5 probes, each after a decision at +3 or -3 mV (21 decisions, 2.5 us) |
| calibration | gustiq_cal in Icarus against the model | about 2.8 us |

## 3 Measurement

The table below compares two runs of benches/model.py at ss_cold sample 5
(header and cells of the sign-off's run, extracted core), one thread a
simulation. The earlier run used one deck with every block for both RF
parts and for the comparator. Both ran beside other jobs on a shared
machine, and the CPU of the same deck varied by up to 40 % with that load.

| part | earlier decks, CPU s | present decks, CPU s |
|---|---|---|
| carrier vectors | 44.0 (86 ns) | 12.0 (64.5 ns) |
| detector law | 23.2 (54 ns) | 5.0 (78 ns) |
| comparator threshold | 10.3 (1.2 us, core at rest) | 5.1 (2.5 us) |
| calibration | 0.3 | 0.4 |
| whole run, CPU of the process | 78.8 | 23.7 |

The vector run costs about 0.2 s of CPU per ns, because the extracted core
switches and the step is held at 20 ps or less. Without the rfamp, the
detector and the comparator its cost per ns fell by about 45 %, and the
shorter codes and tone points took off another third. The law and
comparator runs hold no core, so they cost little per ns. The comparator
run takes a maximum step of 5 ns, which gave the same 20 decisions as 1 ns
on two ss_hot samples in two thirds of the time. At about 24 s a run, the
160 runs of the residual row take about 64 CPU-minutes.

## 4 Where more time could be saved

The vector and law runs could share one transient only if the law's deck
held the core again. The vector run's 64.5 ns are the bulk of the run, and
codes of 1.25 ns moved the MSB vectors by up to 0.34 LSB, so the codes are
not shortened further.

## Step of 10 ps

The agreement bench showed that a 20 ps maximum step leaves a carrier near
its minimum dependent on the codes before it (see the note on the model's
agreement), so the vector and law runs now take 10 ps. One model run at
ss_cold without mismatch (`signoff sim ... model --corner ss_cold
--samples 0`, beside four agreement runs on the same machine) then took
17.0 s for the vectors, 5.0 s for the law, 3.6 s for the comparator and
0.4 s for the calibration, 26.2 s of wall time in all.

## Comparator probes

In the CI run of revision 21e5c54, 10 of the 160 model runs stopped in the
threshold fit: in nine, one pass gave the same decision at every probe of
-1 to +1 mV, and in one a probe left the latch undecided at its read. The
probes now reach 4 mV either side and follow a difference of 6 mV of
their pass's sign, and one undecided probe a pass is left out of the fit.
The ten samples, rerun alone from that CI run's headers but without the
sign-off's ngspice settings (ngbehavior=hsa among them), then fitted
thresholds of -0.7 to +0.7 mV and residuals of 52.0 to 70.6 dBc. Those
reruns do not follow the CI run's path exactly, as the next paragraph
shows. The
comparator run costs about 2 s more.

In the CI run of revision 22bf846, sample 33 at tt stopped again: one pass
gave two stray decisions (at +0.4 and +1.0 mV, with the flip near
-0.7 mV), past the one that the fit allowed. The fit now allows a quarter
of a pass's decisions to disagree with its step, two of nine, and takes
the mean of the steps that tie. The same sample's law run gave a quiet
detector level 80 mV apart in two runs whose carrier drive differed in
the sixth digit; the runs agree until the hold capacitor starts to track
and part within 10 ns after it. The cause was not found, and the
comparator's input level follows it. Rerun with the sign-off's ngspice
settings and the wider fit, the sample gave a threshold of -0.15 mV and a
residual of 59.4 dBc.

## Law over the probe range and cuts

The law run now spans -54 to -26 dBm and ends with two probe A samples
(216 ns against 78 ns before), and the calibration drives one period of
the full-scale tone through the model. To pay for it, four cuts were
made, each checked against the uncut run on the same blocks (nominal,
extracted core, other blocks from their schematics, revisions cb34ead
and 21f35a9).

| cut | check against the uncut run |
|---|---|
| law run at a 20 ps maximum step instead of 10 ps | tt and ss_cold, same law record: held difference for -51 against -49 dBm 27.30 and 53.54 mV against 27.30 and 53.44 mV, law at -50 dBm within 2.5 mV, the hold's 25 ns window within 0.3 % |
| four tone points instead of eight (45 ns of vector run instead of 54) | tt, two vector runs side by side: DAC vectors equal, full-scale leakage within 0.002 LSB, sideband within 0.02 dB; at every corner the four points taken out of an eight-point run gave the full-scale leakage within 0.02 LSB |
| comparator probes of 0, 0.8, 2 and 4 mV either way instead of 0, 0.4, 1, 2 and 4 mV | tt and ss_cold: thresholds of +0.4 and -0.4 mV against 0 and -0.2 mV, the same returned codes and residuals within 0.5 dB |
| hold fit of every candidate time constant at once | the same fitted constants at every corner to nine digits, 1.2 s of Python instead of about 10 s |

Shorter law levels (8 to 16 ns) and a shorter start were tried and
dropped, because the law at ss_cold then turned over within the probe
range. A 10 ns maximum step in the comparator run cost more than 5 ns.

The table below compares the model bench of revision bd188e3 with that
of revision b134ced, run side by side on one machine at the same time
(`signoff sim signoff/gustiq.toml model --corner C --samples 0`, one
ngspice thread each, nominal).

| corner | part | bd188e3, CPU s | b134ced, CPU s |
|---|---|---|---|
| tt | vectors | 33.86 | 25.13 |
| tt | law | 9.44 | 15.41 |
| tt | comparator | 9.18 | 8.76 |
| tt | calibration | 0.51 | 0.94 |
| tt | simulations, total | 52.99 | 50.24 |
| tt | wall time of the bench | 53.36 | 52.69 |
| ss_cold | vectors | 34.40 | 24.96 |
| ss_cold | law | 11.71 | 16.37 |
| ss_cold | comparator | 8.81 | 7.96 |
| ss_cold | calibration | 0.57 | 0.85 |
| ss_cold | simulations, total | 55.49 | 50.13 |
| ss_cold | wall time of the bench | 56.06 | 52.24 |

The run is 5 to 10 % cheaper in simulation and 1 to 7 % shorter in wall
time, with the law now over the whole probe range. Residuals of the
two revisions were 64.43 against 64.45 dB at tt and 64.83 against
64.37 dB at ss_cold, with the same returned codes (0, 0). The settle
figure rose from 56 to 65 clocks at both corners (16 to 19 decisions),
because the search dithers about an optimum at 0, 0 and the threshold
and the hold constants both moved.

The agreement bench then needed the small-signal gains back beside the
full-scale ones (see the note on the model's agreement), which returns
20 mV steps on each axis and 4 ns to the vector run. The same side-by-side
comparison at tt on revision b9d8cd5, on a machine busier than before,
gave 58.08 CPU s and 82.8 s of wall time for bd188e3 against 59.14 CPU s
and 86.5 s for b9d8cd5 (vectors 36.23 against 32.54, law 11.09 against
18.72, comparator 10.24 against 7.10, calibration 0.52 against 0.79 CPU
s). The model bench is therefore back at about the cost of bd188e3, 2 %
more in CPU and 4 % more in wall time at tt, and not cheaper.

One more cut was tried and dropped. Codes whose step from the code
before is 2 LSB or less (+1, +2, +4, -1, -2 and -4) held for 1 ns instead
of 1.5 ns saved 8 % of the vector run at tt (two runs side by side), but
moved the vector of bit 2 on Q by 0.14 LSB at ss_cold (0.03 LSB at tt).
