.. ------------------------------------------------------------------------
.. datasheet.rst   GUSTIQ I/Q modulator datasheet
.. ------------------------------------------------------------------------

===============================================
GUSTIQ 2 GHz I/Q modulator with carrier trim
===============================================

1 Description and features
==========================

GUSTIQ is a direct-upconversion I/Q modulator for the 2 GHz transmit path
of a cellular radio, on SKY130 at 1.8 V. Each channel has a
source-degenerated differential transconductor that feeds a Gilbert
switching quad. Both quads sum into an LC load, a centre-tapped coil with a
Q of 8 and MIM tuning capacitors, which drives a 100 ohm differential next
stage.

At power-up, with the baseband idle, the modulator trims its own carrier
leakage. A signed 5-bit current DAC per channel sinks a small DC current
from the left or the right common source of its quad. A detector path taps
the output, compares the carrier at two codes an equal step either side of
the present estimate, and the calibration logic moves the estimate towards
the smaller carrier. Because the two probes lie 7 LSB either side of the
estimate, every decision is taken near -50 dBm at the output and never at
the minimum itself.

The features are listed below. Their measured figures are in section 5,
with the mixer core extracted:

* wanted sideband above -22 dBm into 100 ohm differential at full scale at
  every corner
* carrier at least 40 dB below the sideband after trim in the
  whole-circuit run at every corner and in 40 mismatch instances of the
  model at each corner
* 5-bit sign-and-magnitude trim DAC per axis with a nominal LSB of 3.6 uA
  and a usable range of -24 to +24
* trim in two clocks of 20 MHz a decision while both axes run, capped at
  60 decisions
* detector path disabled once calibration is done
* one 20 uA reference current and at most 14 mA from 1.8 V with every
  block on

2 Block diagram
===============

The analog cell ``gustiq`` contains the two transconductors and quads
(drawn together as ``mixcore``), the two DACs, the bias block, the tuning
capacitors and the detector path. The coil and the next stage are outside
the IP. The calibration logic ``gustiq_cal`` is a separate digital cell
that drives the codes and the detector path's sequencing.

::

     bbi ──► gm_i ──► quad_i ──┐          ┌── coil (Q 8) + MIM ──┐
               ▲ caldac_i      ├──► rfp/rfn ─────────────────────┴──► 100 ohm load
     bbq ──► gm_q ──► quad_q ──┘     │
               ▲ caldac_q            └─► rfamp ─► detector ─► hold A/B ─► comparator ─► cmp
     lo_i, lo_q (square, 0 to vdd)                                                     │
     clk 20 MHz, rst_n ─► gustiq_cal ── codes, det_en, samp_a/b, az, latch ◄───────────┘

The mixer core is drawn by ``layout/mixcore.py`` with the input pairs,
tails and switches of both channels in interleaved common-centroid arrays.
The picture below is made by ``doc/plots.py layout`` from the GDS that the
layout script drew in the CI run of revision 301d799.

.. figure:: mixcore_layout.png
   :width: 40%

   Drawn mixer core ``mixcore``, GDS of the CI run of revision 301d799
   (``build/layout/mixcore.gds``).

3 Pins
======

3.1 Analog cell gustiq
----------------------

The ports of ``gustiq`` are listed in the order of its subcircuit. Logic
inputs swing from vss to vdd.

.. list-table:: Ports of gustiq
   :header-rows: 1
   :widths: 22 12 66

   * - port
     - direction
     - level and function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - bbip, bbin
     - input
     - I baseband, common mode 1.15 V, full scale 0.4 V peak differential,
       100 ohm source a pin
   * - bbqp, bbqn
     - input
     - Q baseband, as I
   * - loip, loin
     - input
     - I LO, 2.0 GHz square wave from vss to vdd, 50 % duty, 40 ps 10-90 %
       edges, 50 ohm source
   * - loqp, loqn
     - input
     - Q LO, as I and 90 degrees behind it
   * - rfp, rfn
     - output
     - modulated output, DC at vdd through the coil, drives 100 ohm
       differential
   * - iref
     - input
     - 20 uA sunk by a reference outside the IP (high-impedance source)
   * - ci0 to ci5
     - input
     - I DAC code (``code_i[5:0]``), ci5 is the sign
   * - cq0 to cq5
     - input
     - Q DAC code (``code_q[5:0]``), cq5 is the sign
   * - det_en
     - input
     - detector path enable, high during calibration
   * - samp_a, samp_b
     - input
     - track held sample A or B while high
   * - az
     - input
     - pre-amplifier auto-zero while high
   * - latch
     - input
     - the StrongARM latch decides when it rises
   * - cmp
     - output
     - decision, high when the carrier held in sample A is the larger

A DAC code is sign and magnitude. With the sign low, the magnitude in units
of 3.6 uA is sunk from the left common source of its quad (``csip`` or
``csqp``), and with the sign high from the right one. At magnitude zero
both common sources see the same load whatever the sign.

3.2 Calibration logic gustiq_cal
--------------------------------

``gustiq_cal`` is synthesisable SystemVerilog. Its outputs are registered
on the rising clock edge, except ``latch``, which rises on the falling edge.

.. list-table:: Ports of gustiq_cal
   :header-rows: 1
   :widths: 22 12 66

   * - port
     - direction
     - function
   * - clk
     - input
     - 20 MHz calibration clock
   * - rst_n
     - input
     - asynchronous reset, active low; calibration starts at its release
   * - cmp
     - input
     - decision of the comparator
   * - code_i[5:0], code_q[5:0]
     - output
     - DAC codes, bit 5 the sign, to ci0..ci5 and cq0..cq5
   * - det_en, samp_a, samp_b, az, latch
     - output
     - detector path sequencing, to the ports of the same name
   * - cal_done
     - output
     - high once calibration has ended, until the next reset
   * - cal_fail
     - output
     - set with ``cal_done`` when a code ends at the clamp or the run
       reaches the decision cap

4 Operating conditions
======================

Every figure of this datasheet was taken under the conditions below, with
the coil and next stage of the table in place.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 30 40 30

   * - quantity
     - condition
     - value
   * - supply vdd
     -
     - 1.62 to 1.98 V (1.8 V typical)
   * - temperature
     -
     - -30 to 85 C
   * - LO frequency
     - square wave, 0 V to vdd, 40 ps edges
     - 2.0 GHz
   * - baseband
     - common mode 1.15 V, 100 ohm source a pin
     - up to 0.4 V peak differential, 10 MHz in every run
   * - reference current iref
     - sunk from the pin
     - 20 uA
   * - calibration clock
     -
     - 20 MHz
   * - load coil
     - centre tap to vdd, halves coupled with k = 0.6
     - 6 nH differential, Q 8 at 2 GHz
   * - next stage
     - 50 ohm a side to a decoupled centre
     - 100 ohm differential

Four sign-off corners span these conditions. The resistor and capacitor
corners follow the devices.

.. list-table:: Sign-off corners
   :header-rows: 1

   * - corner
     - devices
     - supply
     - temperature
     - resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -30 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Crossed pairings (slow devices with low passives, fast devices at low
supply or cold, typical devices with high or low passives) were run outside
sign-off on revision dff65aa (``make crossed``) and are recorded in "GUSTIQ
block benches, crossed". No block missed a row there.

5 Electrical characteristics
============================

Minimum and maximum are taken over the four sign-off corners, or over the
mismatch samples where the conditions say so. Typical is the tt run without
mismatch, or the median of the samples at tt for a row with mismatch. Every
figure states its view: ``extracted`` is the drawn mixer core's merged
extraction with every other block on its schematic, ``schematic`` is the
schematic alone, and ``model`` is the envelope model with the logic.

5.1 Transmit path
-----------------

The transmit path figures below come from the tx bench (full-scale
single-sideband tone at 10 MHz, codes zero, one baseband period after
20 ns, maximum step 10 ps), the whole-circuit bench and the model and
agreement benches, all in the CI run of revision 301d799. The
whole-circuit bench calibrates from reset, transmits one baseband period
after 100 ns of settling and measures over it, and it runs its transient
at trtol 7 with a maximum step of 10 ps.

.. tables.py: transmit

.. generated by doc/tables.py from the sign-off's spec folder of the CI run of revision 301d799

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 8 8 6 10 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - specification
     - view and run
   * - wanted sideband
     - four corners
     - -18.22
     - -16.81
     - -16.46
     - dBm
     - at least -22
     - extracted, CI run of revision 301d799
   * - sideband suppression
     - four corners
     - 68.24
     - 70.28
     - 76.98
     - dB
     -
     - extracted, CI run of revision 301d799
   * - sideband suppression
     - tt, 16 mismatch samples, 16 values
     - 39.89
     - 45.57
     - 62.28
     - dB
     - at least 30
     - extracted, CI run of revision 301d799
   * - carrier before trim
     - four corners
     - 66.57
     - 69.1
     - 69.3
     - dB
     -
     - extracted, CI run of revision 301d799
   * - carrier before trim
     - tt, 16 mismatch samples, 16 values
     - 33.56
     - 37.62
     - 52.83
     - dB
     - at least 30 (stretch)
     - extracted, CI run of revision 301d799
   * - carrier after calibration
     - whole circuit with baseband offsets of +7.3 mV (I) and -22 mV (Q), four corners
     - 47.38
     - 49.71
     - 51.51
     - dB
     - at least 40
     - extracted, CI run of revision 301d799
   * - calibration time
     - whole circuit, clocks from reset release to cal_done, four corners
     - 39
     - 42
     - 43
     - clocks
     -
     - extracted, CI run of revision 301d799
   * - residual carrier after calibration
     - 40 mismatch instances a corner, 159 values
     - 45.65
     - 53.05
     - 71.68
     - dB
     - at least 40
     - model, CI run of revision 301d799
   * - calibration time
     - model with the logic, 40 mismatch instances a corner, 159 values
     - 32
     - 36
     - 45
     - clocks
     - at most 512
     - model, CI run of revision 301d799
   * - model against transistors
     - carrier over I code at the returned Q code, where 6 dB or more above its minimum, four corners
     - 0.045
     - 0.045
     - 0.13
     - dB
     - at most 1.5
     - model and extracted, CI run of revision 301d799

.. tables.py: end

Suppression and carrier are stated in dB below the wanted sideband. The
agreement bench fits the envelope model at each corner and steps the
compiled model and the whole circuit on the extracted core through the
same I codes at the returned Q code. The figure below shows the tx run at
tt.

.. figure:: tx_spectrum.png

   Output spectrum of the tx run at tt (run folder ``tx/tt``), extracted
   core, CI run of revision 301d799 (``doc/plots.py spectrum``), over the
   one baseband period that the run records. The wanted sideband is
   LO + fbb.

5.2 Calibration DAC and detector path
-------------------------------------

The DAC and detector figures come from their block benches on the
schematic, 16 mismatch samples at each corner, in the CI run of revision
301d799. The dac bench holds both outputs at the common-source plateau of
its corner. The detector bench drives the top level's output network with
two carriers 2 dB apart near -50 dBm and the quads' common-mode currents at
8 and 16 GHz, with the logic's two-clock strobes, and applies a next probe
at -45 dBm from each latch edge, which would flip the second decision if
hold A tracked it before the latch decided. Its noise is an estimate from
``.noise`` of the tap noise near 2 GHz and of the detector's and
comparator's own noise in the sampling state, injected as seeded steps.
The amplifier's baseband noise on the floating square-law gates, 2.6 to
4.4 mV rms on the held difference (an estimate), is not injected. At
ff_hot it is comparable with the smallest held difference, so the
decisions there are not shown correct under it. The gate bias of the
detector's pairs is set by one 7/0.15 diode in the pairs' width bin.

.. tables.py: detector

.. generated by doc/tables.py from the sign-off's spec folder of the CI run of revision 301d799

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 8 8 6 10 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - specification
     - view and run
   * - DAC LSB
     - 16 samples a corner, 64 values
     - 3.135
     - 3.632
     - 3.949
     - uA
     -
     - schematic, CI run of revision 301d799
   * - DAC largest \|DNL\|
     - 63 codes, 16 samples a corner, 64 values
     - 0.0086
     - 0.0393
     - 0.1874
     - LSB
     - at most 0.5
     - schematic, CI run of revision 301d799
   * - DAC monotonic
     - 16 samples a corner, 64 values
     - 1
     - 1
     - 1
     -
     - 1
     - schematic, CI run of revision 301d799
   * - correct decisions
     - -49 against -51 dBm, both orders, 16 samples a corner, 64 values
     - 2
     - 2
     - 2
     -
     - 2
     - schematic, CI run of revision 301d799
   * - held difference, smaller decision
     - 16 samples a corner, 64 values
     - 0.9751
     - 25.6
     - 47.81
     - mV
     -
     - schematic, CI run of revision 301d799
   * - rfamp gain at 2 GHz
     - 16 samples a corner, 64 values
     - 24.59
     - 29.12
     - 33.18
     - dB
     -
     - schematic, CI run of revision 301d799

.. tables.py: end

Typical values in this table are the medians of the 16 samples at tt. The
held differences are smallest at the two hot corners, where the rfamp's
gain is lowest. The design target for the held difference is 3 mV (design
review, section 2). The two-clock timing leaves the detector path an
offset toward sample A, so the decision with sample B the larger keeps the
smaller held difference, and that figure stands in ``signoff/pending``
where it is under the target. The plot below shows the DAC's transfer and
DNL at tt.

.. figure:: dac_transfer.png

   DAC transfer and DNL of the 16 mismatch samples at tt (run folders
   ``dac/tt_sample_1`` to ``dac/tt_sample_16``), schematic, CI run of
   revision 301d799 (``doc/plots.py dac``). The dashed lines are the
   specification's 0.5 LSB.

The detector law below comes from the model bench's law run at tt,
sample 1: hold A of the transistor detector at the end of each carrier
level, and the law that the model fits to it over the probe range.

.. figure:: detector_law.png

   Detector law, model bench at tt, sample 1 (run folder
   ``model/tt_sample_1``), CI run of revision 301d799: hold A of the
   schematic detector path at the end of each law level (filled markers)
   and its settled value fitted to the record (open markers), with the
   model's fitted law drawn over them (``doc/plots.py detector``).

5.3 Supply current
------------------

The supply currents below come from the idd bench and the detector bench
in the CI run of revision 301d799. The idd bench averages the supply
current over one decision cycle after 100 ns of start-up. In that run it
still drove the 150 ns cycle of the three-clock logic. Driven with the
100 ns cycle of the two-clock logic it gave 8.838 mA at tt against
8.839 mA (``signoff sim signoff/gustiq.toml idd --corner tt`` after the
CI run, extracted core), and the bench now drives that cycle.

.. tables.py: supply

.. generated by doc/tables.py from the sign-off's spec folder of the CI run of revision 301d799

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 8 8 6 10 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - specification
     - view and run
   * - supply current, every block on
     - tt, DAC at full scale, detector path enabled
     - 8.839
     - 8.839
     - 8.839
     - mA
     - at most 14
     - extracted, CI run of revision 301d799
   * - rfamp current, det_en high
     - 16 samples a corner, 64 values
     - 1.931
     - 3.021
     - 4.284
     - mA
     -
     - schematic, CI run of revision 301d799
   * - detector current, det_en high
     - 16 samples a corner, 64 values
     - 0.1742
     - 0.2971
     - 0.4687
     - mA
     -
     - schematic, CI run of revision 301d799
   * - comparator current, det_en high
     - mean over one decision cycle, 16 samples a corner, 64 values
     - 0.09429
     - 0.1299
     - 0.1547
     - mA
     -
     - schematic, CI run of revision 301d799

.. tables.py: end

Typical values of the detector path's rows are the medians of the 16
samples at tt.

6 Calibration sequence
======================

The logic trims the I and Q codes in turn from a reset. Its timing is given
below in clocks of 50 ns. A clock starts at its rising edge, and its
falling edge lies 25 ns in.

6.1 Start
---------

While ``rst_n`` is low, every output of ``gustiq_cal`` is low, both codes
are zero and the detector path is off. The first rising clock edge after
the release raises ``det_en`` and sets the I code to its first probe A. The
logic then waits 8 clocks so that the detector path settles after it is
enabled.

6.2 Decisions
-------------

A decision takes a probe-A clock and a probe-B clock, and its latch fires
in the first half of the clock that follows. While both axes run, the axes
alternate and that clock is already the other axis's probe-A clock, so a
decision starts every 2 clocks. The table gives the outputs in each clock
of a decision on one axis, whose estimate is e.

.. list-table:: One decision, clock by clock
   :header-rows: 1
   :widths: 14 20 22 44

   * - clock
     - code on the axis
     - strobes high
     - action
   * - probe A
     - e - 7
     - samp_a, second half
     - the detector output settles on the new code in the first half, and
       hold capacitor A tracks it in the second
   * - probe B
     - e + 7
     - samp_b; az, first half
     - hold capacitor B tracks, and the pre-amplifier stores its offset
       with both inputs on hold A
   * - next
     - the other axis's e - 7, or unchanged
     - latch, first half
     - the latch fires on the rising edge, and the rising edge that ends
       the clock takes ``cmp`` and moves e

``samp_a`` rises only at the falling edge, after the latch has fallen,
because hold A drives the pre-amplifier's first gate until the latch
falls. A probe A that tracked from the rising edge would overwrite the
held sample before the decision. A high ``cmp`` means that the carrier at
e - 7 was the larger, so e moves up by the axis's step, and a low ``cmp``
moves it down.

A decision is taken at the edge into the other axis's probe-B clock. Its
axis keeps showing its old estimate until its own next probe, so that both
probes of the other axis's pair see the same code on this axis. Once one
axis has stopped, the next probe depends on the decision being latched, so
the clock after probe B carries the latch alone with the codes unchanged,
and a decision takes 3 clocks.

6.3 Step, clamp and end
-----------------------

Each axis keeps its own step, which starts at 8 LSB and halves at every
reversal of that axis's direction down to 1 LSB (8, 4, 2, 1). The first
move of an axis is never a reversal. The estimate is clamped to -24 to +24,
so the probes at e - 7 and e + 7 never leave the DAC's range of -31 to
+31, and a move that the clamp blocks counts as a reversal. An axis stops
at its first reversal made while its step is already 1 LSB. The optimum
then lies between the estimate and the code that the decision points to,
and the axis stops on whichever of the two is nearer zero, so that an
optimum inside the clamp does not end as a code at the clamp.
``cal_done`` rises when both axes have stopped, and the codes then stay at
the final estimates with ``det_en`` low.

With 8 clocks of wait, n decisions and k clocks that carry a latch alone,
``cal_done`` rises 8 + 2n + k clocks after the first clock edge that
follows the reset's release. After 60 decisions ``cal_done`` rises
whatever the state of the search. ``cal_fail`` is set together with
``cal_done`` when the cap was reached or when either estimate ends at -24
or +24, since a code at the clamp may not have reached the minimum.

The whole circuit's calibration time at each corner is given in section 5.1
and the codes that it returned below, beside the carrier after trim.

.. tables.py: codes

.. generated by doc/tables.py from the sign-off's spec folder of the CI run of revision 301d799

.. list-table::
   :header-rows: 1

   * - corner
     - returned I, Q
     - clocks
     - carrier below sideband
   * - tt
     - -4, 16
     - 42
     - 49.71 dB
   * - ss_cold
     - -4, 16
     - 42
     - 47.38 dB
   * - ss_hot
     - -4, 14
     - 43
     - 50.85 dB
   * - ff_hot
     - -4, 17
     - 39
     - 51.51 dB

.. tables.py: end

The codes against clocks of one calibration, gustiq_cal against the
envelope model fitted at tt, sample 1, are shown below.

.. figure:: cal_trajectory.png

   Calibration trajectory, gustiq_cal against the envelope model fitted at
   tt, sample 1 (run folder ``model/tt_sample_1``), CI run of revision
   301d799: the estimate of each axis, the codes on the DAC inputs with
   probe A (e - 7) and probe B (e + 7) marked, latch and ``cal_done``,
   against clocks of 50 ns from the first rising edge after reset release
   (``doc/plots.py trajectory``).

6.4 Logic implementation
------------------------

``gustiq_cal`` is placed and routed by the kit's stock OpenROAD flow on
sky130hd and timed at the slow and fast corners with a 5 % derate. The
specification requires no routing violation and no negative setup or hold
slack. The table gives the flow's figures and those of the logic bench,
which runs the RTL of ``gustiq_cal`` against the envelope model.

.. tables.py: logic

.. generated by doc/tables.py from the sign-off's spec folder of the CI run of revision 301d799

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 8 8 6 10 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - specification
     - view and run
   * - violations after detailed routing
     - stock flow on sky130hd
     - 0
     - 0
     - 0
     -
     - 0
     - flow, CI run of revision 301d799
   * - worst setup slack, slow corner
     - 5 % derate
     - 12.74
     - 12.74
     - 12.74
     - ns
     - at least 0
     - flow, CI run of revision 301d799
   * - worst hold slack, slow corner
     - 5 % derate
     - 0.7902
     - 0.7902
     - 0.7902
     - ns
     - at least 0
     - flow, CI run of revision 301d799
   * - worst setup slack, fast corner
     - 5 % derate
     - 14.13
     - 14.13
     - 14.13
     - ns
     - at least 0
     - flow, CI run of revision 301d799
   * - worst hold slack, fast corner
     - 5 % derate
     - 0.1806
     - 0.1806
     - 0.1806
     - ns
     - at least 0
     - flow, CI run of revision 301d799
   * - failed checks of the self-checking bench
     - gustiq_cal around the envelope model
     - 0
     - 0
     - 0
     -
     - 0
     - model with the logic, CI run of revision 301d799
   * - search cases and reset test
     - gustiq_cal around the envelope model
     - 62
     - 62
     - 62
     -
     -
     - model with the logic, CI run of revision 301d799
   * - most clocks to cal_done in the logic bench
     - every case, the decision cap included
     - 129
     - 129
     - 129
     - clocks
     - at most 512
     - model with the logic, CI run of revision 301d799
   * - outputs still unknown after reset
     - Icarus reset test
     - 0
     - 0
     - 0
     -
     - 0
     - Icarus, CI run of revision 301d799

.. tables.py: end

The worst setup path at the slow corner runs from ``cmp`` through the
next estimate to the probe codes. ``cmp`` is valid 10 ns after the rising
edge that raises ``latch`` and is taken at the next rising edge.

The logic bench covers interior, leakage, clamp, offset, stuck-comparator,
reset and cap cases. Two cases with a comparator offset of -1 LSB, five
times the 0.2 LSB of the error budget (design review, section 2), are
listed as known misses in ``tests/cases/logic_known_misses.txt`` with
their reasons. The bench does not count a listed miss as a failure.

7 Offsets before and after trim
===============================

The carrier leakage is stated as the baseband input offset that would give
the same carrier, with the I and Q axes combined. The specification asks
for it before and after trim, with no limit. Typical values are the
medians of the 40 instances at tt.

.. tables.py: offsets

.. generated by doc/tables.py from the sign-off's spec folder of the CI run of revision 301d799

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 8 8 6 10 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - specification
     - view and run
   * - offset before trim
     - 40 mismatch instances a corner, 159 values
     - 0.5368
     - 4.364
     - 9.363
     - mV
     - stated
     - model, CI run of revision 301d799
   * - offset after trim
     - 40 mismatch instances a corner, 159 values
     - 0.136
     - 0.9717
     - 1.836
     - mV
     - stated
     - model, CI run of revision 301d799

.. tables.py: end

The residual carrier of every model instance after trim is plotted below
by corner against the specification's 40 dB.

.. figure:: residual_carrier.png

   Residual carrier after calibration, 40 mismatch instances at each
   corner (rows of ``values.csv`` in the spec folder), model, CI run of
   revision d452bda, with the three-clock logic (``doc/plots.py
   residual``). The CI run of revision 301d799 lacks ff_hot sample 18,
   whose hold fit stopped at the edge of its grid, so the plot, which
   needs every sample, was not made from it.

The whole-circuit runs show the trim on transistors for one pair of
offsets, +7.3 mV on I and -22 mV on Q (about +6 and -18 LSB), with the
carrier after calibration in section 5.1. Because the search runs at idle
and the residual counts in transmission, the carrier of an offset must not
change by more than 0.5 LSB an axis between idle and full scale (design
review, section 2). The offset study on the extracted core (revision
10bf87c, before the wire loads) gave at most 0.26 LSB at tt and 0.65 LSB on
I at ss_cold, which is past that target and stands in the pending list.

Calibration ends with ``cal_fail`` high when a code ends at the clamp or
the search reaches 60 decisions. In ``make model-r5`` (ss_hot, the
comparator threshold at the detector row's edge, +0.5 LSB of DNL at the
MSB, 98 leakage cases, model on revision 301d799) every ``cal_fail`` came
from the clamp and none from the cap, and ``cal_fail`` stayed low for
leakage from -15.5 to +16.2 LSB on each axis. A system that sees
``cal_fail`` high should treat the trim as incomplete: the leakage is then
beyond the DAC's range, or the detector path does not decide, and the
carrier may stay above its limit.

8 Carrier before trim
=====================

The carrier before trim is the specification's stretch row. It is printed
and gates nothing, and its limit is 30 dB below the wanted sideband with
the DAC codes at zero and with mismatch. Its figures are in section 5.1,
with mismatch at tt and without it at the four corners, where the
untrimmed carrier is far lower, so it is set by mismatch. By the level plan (design
review, section 2), the trim covers leakage up to about 23 dB below
the sideband (24 LSB against 1.2 mA of signal current).

9 Other output products
=======================

Besides the image and the carrier, the output carries two products that
the next stage must tolerate. Both were measured on the output of the tx
runs in the CI run of revision 301d799 (full-scale tone at fbb = 10 MHz,
wanted sideband at LO + fbb) with the project's own tone measurement
(``doc/plots.py products``, which uses ``benches/spectrum.py``). The tx
bench records one baseband period after 20 ns, so each figure is taken
over that one period, where earlier runs had two. The window holds whole
periods of every tone, so no window function is applied.

.. list-table:: Other output products, dB below the wanted sideband
   :header-rows: 1

   * - product
     - frequency
     - tt
     - four corners
     - tt, 16 mismatch samples
     - view and run
   * - counter-intermodulation
     - LO - 3 fbb, 1.970 GHz
     - 51.6 dBc
     - 41.3 to 51.6 dBc
     - 50.4 to 52.3 dBc
     - extracted, CI run of revision 301d799
   * - third LO harmonic product
     - 3 LO - fbb, 5.990 GHz
     - 17.8 dBc
     - 16.7 to 20.3 dBc
     - 17.8 to 17.9 dBc
     - extracted, CI run of revision 301d799

The counter-intermodulation is the third-order distortion of the baseband
path and lies 30 MHz below the LO, inside the band. It is at its worst at
ss_hot and ss_cold, the corners with the smallest tail margin in the
headroom study. The product at 3 LO - fbb comes from
the square LO's third harmonic, which the tank attenuates but does not
remove, so a next stage that is not selective at 6 GHz sees it at about
18 dB below the wanted sideband.

10 Plots
========

Every plot in this datasheet is made by ``doc/plots.py`` from named run
folders, and a missing or unreadable input stops it with an error. The
transistor plots and the layout come from a CI run's spec folder and the
GDS of the mixer core that the same run drew, here in a checkout ``CLONE``:

::

    make plots-transistor PLOT_SPEC=CLONE/build/signoff/gustiq/spec \
        PLOT_GDS=CLONE/build/layout/mixcore.gds

Left at their defaults, both name the local build, and the layout is then
drawn afresh before it is plotted.
``make plots`` adds the model plots (detector law, calibration trajectory
and residual carrier) from a model run folder (``PLOT_MODEL``, by default
``model/tt_sample_1`` of the spec folder) and the model rows of the same
spec folder. The single plots are made by the subcommands ``spectrum``,
``dac``, ``detector``, ``trajectory``, ``residual`` and ``layout``.
``make products`` prints the figures of section 9 for the tx run at tt.
