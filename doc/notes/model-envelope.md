# Envelope model of the calibration loop

## 1 Design

The model (model/gustiq.va, module `gustiq_model`) holds the carrier at the
LO frequency as a phasor in volts peak across rfp and rfn. Each DAC code
adds the carrier vectors of its magnitude bits at its sign, and code -0
adds its own vector relative to +0, so the sign bit and the common-source
dips at the LO crossings are carried by the vectors themselves. The
differential I and Q baseband inputs add their complex gains, and both the
gains and the leakage move from their small-signal values to those of the
full-scale tone with the squared baseband amplitude over the full scale
squared, which a full-scale SSB tone holds at 1. The output phasor is a pair of nodes
(car_x, car_y), so the sideband, the image and the carrier at full scale
are read from the compiled model driven by the tone.

The detector output follows the power of that phasor through the law and
a first-order low-pass of det_tau, loaded by whichever hold capacitor
tracks it. Two hold nodes track it while samp_a or samp_b is high. The
comparator output follows the sign of the held difference less
cmp_threshold while latch is high and holds otherwise. Every state is a
continuous integrator and every logic input is decided by a smooth step
at half the supply, so the model has no event.

After calibration the model bench drives one period of a full-scale
10 MHz SSB tone into the model at the returned codes and takes carrier,
sideband and image from car_x and car_y. The residual is the sideband
over the carrier, and the offsets before and after trim are the idle
carrier in reset (codes +0, +0) and just after cal_done, turned into
baseband volts by the gains that the same tone shows.

## 2 Parameters

The parameters below are fitted for each corner and sample by the model
bench. Units are SI.

| parameter | meaning | taken from |
|---|---|---|
| leak_x, leak_y | idle carrier at codes +0, +0 | quads' output current, LO switching |
| fs_leak_x, fs_leak_y | carrier with the full-scale tone | four static points around the circle |
| gain_i_x, _y, gain_q_x, _y | carrier phasor per volt of a small differential baseband input | 20 mV steps on each axis |
| fs_gain_i_x, _y, fs_gain_q_x, _y | the same for the full-scale tone | sideband and image of the same four points |
| full_scale | differential amplitude of the full-scale tone | fixed, 0.4 V |
| dac_A_S_bK_x, _y | carrier vector of bit K, axis A, sign S | one code at a time, 1.5 ns each |
| dac_A_neg_zero_x, _y | code -0 against +0 | same run |
| det_zero, det_span, det_knee, det_shape | detector law | rfamp and detector on the top level's output network |
| det_tau, hold_tau, hold_ratio | detector and hold time constants, hold load on the detector | same run, hold A switched as probe A |
| cmp_threshold, cmp_polarity | held difference at which cmp flips, and its sense | comparator alone with the logic's az and latch timing |
| logic_width, cmp_width, cmp_tau, hold_leak | smoothing of the steps, comparator speed, hold droop | fixed |

The current phasor of the quads (zero-volt sources in their output leads)
is turned into volts by the impedance of the output network, measured once
per run on the first tone point. The transistor detector's
output falls as the carrier grows, so det_span is positive and
cmp_polarity is -1, and the comparator gives 1 when hold A is the lower.

The current of each code is read over the last 0.5 ns of a 1.5 ns step.
At ss_cold sample 5 (extracted core) the current at code +16 still moved by
1.5 LSB between the last two half-nanoseconds of such a step, yet the fitted
vectors came within 0.05 LSB of those from 2 ns steps, and within 0.34 LSB
with 1.25 ns steps, so 1.5 ns is kept.

The comparator remembers the previous held difference by up to 0.5 mV.
With single probes stepped from -3 to +3 mV, ss_hot samples 1 and 3
(comparator deck alone, extracted core) each gave two decisions against the
flip, and the fit refused them. The threshold is therefore taken in two
passes, each probe following a decision at +3 mV in one pass and at -3 mV
in the other, and cmp_threshold is the mean of the two flips. On the same
samples the two passes flipped 0.5 mV and 0 mV apart.

The threshold also follows the held level and the deck. At tt without
mismatch the comparator deck gave -0.7 mV at the present law's middle
level, -0.225 mV at the earlier law's level (20 mV lower), and the earlier
deck with every block gave +0.1 mV at the earlier level. All of these are
small against the 27 mV held difference for -49 against -51 dBm.

## 3 Limitations

The full-scale leakage and the gains are taken from static points rather
than the 10 MHz tone. The two agreed within 0.06 LSB at tt and ss_cold, the
only corners compared (see the note on the full-scale leakage). In the
nominal parameters of revision bd188e3 (model bench, extracted core) the
sideband at full scale lay within 1.1 % of what the gains of a 20 mV
offset step give, at every corner. A model with the full-scale gains
alone still put the top bench's offsets about 0.3 LSB off on I at
ss_cold, where the agreement bench then read 3.4 dB (see the note on the
model's agreement), so the small-signal gains are kept beside them. The difference between
the two hold capacitors of the transistor detector (switch charge,
capacitor mismatch) is not part of the threshold, because the detector run
tracks on hold A only. The vector run leaves out the rfamp, whose input
loads the tank in the whole circuit (see the note on the mismatch draw of
the block runs).
