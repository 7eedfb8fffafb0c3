.. ------------------------------------------------------------------------
.. design_review.rst   design review findings and where they stand
.. ------------------------------------------------------------------------

=============================
GUSTIQ design review findings
=============================

1 Findings
==========

The architecture was reviewed before any circuit was designed. The
first table holds every finding of that review, with the failing case, its
severity, the fix or the reason for none, the test or run that covers it,
and where that figure stands now. A second review of the architecture
followed, and its cases that held are in the second table. The whole-circuit runs of the
first cut gave the third, and the review of the first cut the fourth.
Figures name the run that made them and come from the schematic unless
marked otherwise. Runs named by revision were made on that revision in the
project's working tree, one run a corner unless samples are given.

.. list-table:: Findings of the review of the architecture
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - R1
     - At ss_cold with full-scale peaks the transconductor tail leaves
       saturation, so the gain for a DC offset rises with signal and an offset
       trimmed at idle leaves about 5 LSB (-35 dBc) in transmission.
     - major
     - Baseband common mode 1.15 V, lvt quad switches, tail and input
       headroom set at the full-scale extremes at ss_cold.
     - ``tx`` prints ``tail_margin_mv`` and ``input_margin_mv`` over a
       full-scale cycle; the offset study prints the change of the
       offset's carrier from idle to full scale.
     - Tail met on the schematic: the headroom study (``make
       study-headroom``) gives a smallest tail margin of 124 mV at tt,
       75 mV at ss_cold, 62 mV at ss_hot and 193 mV at ff_hot with 20 tail
       fingers. The input margin is replaced by the offset's
       idle-to-full-scale change (V6).
   * - R2
     - Leakage beyond the clamp, a comparator offset or a stuck ``cmp`` leave
       the search at the clamp with no reversal, so ``cal_done`` never rises.
     - major
     - A move that the clamp blocks counts as a reversal, a cap of 60
       decisions raises ``cal_done``, and ``cal_fail`` flags a code at the
       clamp or a run at the cap.
     - ``logic`` bench around the envelope model through d_cosim, each
       case ending within 512 clocks with the expected ``cal_fail``, under
       a time-out of 600 clocks.
     - Met. In the CI run of revision 21e5c54 the logic bench passed all
       61 search cases and the reset test (``failures`` 0), ending within
       53 to 68 clocks (interior) and 188 clocks (cap), except two listed
       misses with a 1 LSB comparator offset, five times the budget's
       0.2 LSB (M7).
   * - R3
     - The transistor run of the whole circuit needs 20 to 85 CPU-minutes a
       corner, past the default run limit.
     - blocker
     - Decisions pipelined at 3 clocks, an 8-clock wait, its own
       ``minutes``, reltol 1e-4, the rate measured on a short slice first.
     - ``top`` at tt and ss_hot, with the run times recorded.
     - Open against the 20-minute target of section 2. The four ``top`` runs in
       the CI run of revision 21e5c54 took 1939 to 2180 s each (trtol 7
       and a 10 ps step, M8), inside their 90-minute limit, against 56 to
       61 minutes in the CI run of revision 10bf87c. Decisions now take
       2 clocks while both axes run (X16).
   * - R4
     - The CI budget left out the fault phase and underpriced the model runs.
     - blocker
     - Model runs held to 20 s, faults aimed at the cheapest row, the budget
       counts faults and the analog configuration.
     - A timed whole CI run with per-bench times, in the README.
     - Recorded. The per-bench times and the wall time of the CI run of
       revision d452bda (57 minutes, with the model, agreement,
       logic and flow benches, the analog configuration and four faults)
       are in the README. One model run cost 33.5 s of wall time on
       average in that run, eight at a time on 8 cores.
   * - R5
     - A detector path that only just resolves 2 dB at -50 dBm lets the
       residual reach -40.0 dBc at tt and -38.9 dBc at ss_hot.
     - major
     - Signal current 1.2 mA, LSB 3.6 uA, probe step 7 LSB, and a detector
       path designed to resolve 0.6 dB at -50 dBm.
     - ``detector`` prints ``margin_mv`` for every sample; a recorded run
       at tt gives the held difference for -50.0 against -50.6 dBm.
     - Met. Detector bench with the quads' common mode (schematic, 16
       samples a corner, CI run of revision 21e5c54): correct = 2 in all
       64 runs, smallest ``margin_mv`` 3.80 mV at ff_hot (V2). The
       residual row of the model holds 45.7 dB at its worst over 160
       samples, and R5's own case (``make model-r5``) gives 40.38 dBc at
       its worst (M4).
   * - R6
     - With a fixed bias and DC-coupled stages the rfamp loses its gain at
       ss_hot and stage 1's offset compresses stage 3, so the held difference
       falls under the comparator's resolution.
     - major
     - Every rfamp stage ac-coupled, 26 dB or more at 2 GHz at ss_hot, the
       detector target set at ss_hot with mismatch.
     - ``detector`` at ss_hot with 16 samples.
     - Met on the detector bench at ss_hot with the common mode
       (schematic, 16 samples): correct = 2, smallest ``margin_mv``
       6.2 mV, rfamp gain 29.5 to 30.4 dB at 2 GHz.
   * - R7
     - The review took the sideband as 4/pi of the signal current times the
       load, 6 dB above the level plan.
     - none
     - Not a fault. A centre-tapped load of differential resistance R gives
       R/2 per unit of differential current, so 2/pi of the current times R
       is right.
     - ``tx`` sideband at tt against the -16.7 dBm of the level plan.
     - Confirmed: the tx sideband at tt is -16.57 dBm (schematic, CI run of revision 6cb3834) against the -16.7 dBm of the level plan.

.. list-table:: Cases of the second review of the architecture
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - S1
     - If ``az`` falls and ``latch`` rises on the same edge, the StrongARM
       decides on an undeveloped pre-amplifier output and its own offset
       sets the decision. No row combined the real timing with mismatch.
     - major
     - ``latch`` rises on the falling clock edge half a clock after ``az``
       falls, and ``cmp`` is read at the next rising edge, held by the SR
       latch. The detector bench drives the comparator with the same
       timing, with 16 samples at every corner.
     - ``detector`` at every corner; the Icarus test checks the latch
       timing.
     - Fixed in the logic, the detector bench (which copies the logic's
       timing with PWL sources) and the model bench, which takes each
       sample's comparator threshold from the comparator block driven
       with the logic's timing (M5).
   * - S2
     - The transconductor's gain for an offset may change by 1 LSB between
       idle and full scale. With offsets near 24 LSB on both axes that is
       -39.7 dBc at tt, and a model holding only the idle leakage vector
       cannot see it.
     - major
     - The model is to take leakage vectors at idle and with the full-scale
       tone for each sample, search with the first and judge the residual
       with the second. The change is to be limited to 0.5 LSB in the level
       budget.
     - The offset study (idle against full scale); the model bench when
       it is built.
     - Built. The model bench takes each sample's idle and full-scale
       leakage vectors, searches on the first and judges the residual on
       the second; the residual row holds 45.7 dB at its worst (CI run
       of revision 7271b5b). The offset study on the extracted core gives
       0.65 LSB on I at ss_cold against the 0.5 LSB target of section 2
       (V6).
   * - S3
     - With ``code_q[4]`` tied low in the top level every row still passed,
       because the whole-circuit offset needed under 16 LSB on each axis.
     - major
     - The ``top`` bench applies offsets of opposite sign, about +6 LSB on
       I and -18 LSB on Q, so the Q search must use bit 4.
     - ``top`` at every corner.
     - Fixed: ``top`` applies +7.3 mV on I and -22 mV on Q (about +6 and -18 LSB).

.. list-table:: Findings of the whole-circuit runs
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - W1
     - The quads' common-mode current at four and eight times the LO reaches
       the detector tap, the rfamp passes it, and the square-law pair
       rectifies it until its node sits near ground. The held differences
       shrink to a few mV and offsets set the decisions: at ss_cold the
       search ended about 3 LSB from the optimum on both axes and the
       function row missed (36.5 dB). The detector bench drove a purely
       differential carrier and did not see it.
     - major
     - Planned: keep the common mode out of the square-law stage (a
       tuning capacitor split into one a side to vss, and common-mode
       impedance in the rfamp tails or a common-mode-driven dummy pair),
       and have the detector bench inject the quads' common-mode currents
       at 8 and 16 GHz through the top level's network.
     - ``detector`` at every corner with 16 samples and the common-mode
       currents; ``top`` at every corner.
     - Fixed (V1). The tuning capacitor is split, the rfamp tails carry
       100 ohm with their bias set by resistors of the loads' poly, and
       the detector bench injects the common mode. The function row is
       met at every corner on the extracted core.

.. list-table:: Findings of the review of the first cut
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - V1
     - The quads' common mode at 8 and 16 GHz reaches the detector tap
       and saturates the square law in the whole circuit, while the
       detector bench drove a purely differential carrier into a floating
       load and passed (W1).
     - blocker
     - Tuning capacitor split into one a side to vss. Each rfamp pair
       reaches its tail through 100 ohm, and the rfamp and detector bias
       currents are set by resistors of their loads' poly. The detector
       bench takes the top level's network and injects the quads'
       common-mode drain currents at 8 and 16 GHz, measured at each corner
       by a fixed-code whole-circuit run.
     - ``detector`` at every corner with 16 samples and the common mode;
       ``top`` at every corner.
     - Met. The detector bench with the common mode decided both orders in
       all 64 runs (schematic, 16 samples a corner). The whole circuit on
       the extracted core (``top``, one run a corner, revision dff65aa)
       gave 50.9 dB at tt, 47.1 dB at ss_cold, 52.0 dB at ss_hot and
       51.2 dB at ff_hot, ``cal_fail`` 0, with codes within 0.7 LSB of
       the fixed-code optimum of each corner.
   * - V2
     - The detector margin fell to 2.2 mV at ff_hot, under the 3 mV target
       (three times the comparator's residual offset).
     - major
     - rfamp tail master and detector bias set by resistors of the loads'
       poly, so the gain and the load drop no longer fall at the
       low-resistance corner.
     - ``detector`` at ff_hot, 16 samples, ``margin_mv``.
     - Met after a third sizing: the detector's bias diode is two
       separate 4 um devices that average their mismatch draws. The
       detector bench (schematic, 16 samples a corner, CI run of revision
       21e5c54) gave smallest margins of 21.1 mV at tt, 24.2 mV at
       ss_cold, 5.96 mV at ss_hot and 3.80 mV at ff_hot. With its step
       at 30 ps, the CI run of revision d452bda gives 20.8, 23.5, 5.52
       and 4.00 mV (ff_hot sample 15). The note on the detector margin
       at ff_hot gives the three sizings.
   * - V3
     - The DAC's sign switches hung its inner capacitance on one common
       source, so I code +0 against -0 moved the carrier by about 2.4 LSB.
     - blocker
     - Each bit has its own switch to each output, driven by NOR gates;
       at magnitude zero every switch is off whatever the sign.
     - Sign study (``make study-sign``) at tt and ss_cold.
     - Met on the schematic: 0.007 LSB on each axis at tt and 0.006 LSB at
       ss_cold against 0.25 LSB (1.99 LSB with the first-cut DAC).
       On the extracted core the same study gives 0.003 LSB on each axis at
       tt and ss_cold.
   * - V4
     - The dac bench held its outputs at 1.1 V, a voltage the common
       sources never reach, and the MSB cascode kept 7 mV at ss_hot.
     - major
     - The dac bench holds the outputs at each corner's plateau (0.967 V
       at tt, 0.733 V at ss_cold, 0.750 V at ss_hot, 1.211 V at ff_hot,
       from the headroom study) and prints ``cascode_mv``.
     - ``dac`` rows at the plateau, 16 samples at every corner.
     - Met on the schematic: worst DNL 0.187 LSB (ss_cold), monotonic in
       all 64 runs, smallest cascode margin 81 mV (ss_hot).
   * - V5
     - The tail mirror's diode sat in another width bin, so the tails
       carried 1.40 mA, not 1.2 mA.
     - major
     - Diode of one 18.9 um finger in the tails' bin, ratio trimmed at tt.
     - Headroom study at every corner; ``idd``.
     - Met on the schematic: 1.196 mA a tail at tt.
   * - V6
     - The input devices cannot keep saturation through the LO crossings
       with a rail-to-rail LO, so R1's input margin cannot hold.
     - major
     - The idle-to-full-scale change of an offset's carrier is held to
       0.5 LSB an axis instead; the tails keep at least 50 mV.
     - Offset study at every corner with the ``top`` offsets on both
       axes; headroom study.
     - Met on the schematic, at most 0.437 LSB (ss_hot, Q). Open on the
       extracted core (offset study with ``CORE=extracted``): 0.65 LSB on
       I at ss_cold, 0.50 LSB on Q at ss_hot, 0.26 and 0.27 LSB at tt and
       ff_hot. The function row holds 47.1 dB at ss_cold all the same,
       and the model's residual row, judged on each sample's full-scale
       leakage, is met. In the pending list, with three input-pair
       sizings recorded.
   * - V7
     - ``tx`` saved device parameters of mixcore, which extraction
       renumbers.
     - major
     - Headroom figures moved to a study on the schematic (``make
       study-headroom``); ``tx`` reads node voltages and currents only.
     - ``tx`` on the extracted core.
     - Fixed. ``tx`` simulates the merged extraction of the drawn core.
   * - V8
     - CI would pass its 120 minutes once the model, agreement, extracted
       core, analog configuration and faults are added.
     - blocker
     - Longest rows first in the lock; ``top`` on KLU (1.12 times as fast,
       same output); ``tx`` on KLU with 20 ns of settling; the extracted
       core simulated with its fingers merged, which keeps it as fast as
       the schematic.
     - A clean-clone CI run with per-bench CPU in the README.
     - Met on the second try. The clean-clone CI run of revision
       7271b5b took 61 minutes (3664 s), 64 s over the budget. The steps
       and spans of tx, detector, idd, top and the agreement sweep were
       then cut, each checked against that run's figures (note on the CI
       run time), and the clean-clone CI run of revision d452bda took 57
       minutes (3392 s), its longest ``top`` run 2278 s. Verdict of both
       runs: SIGNOFF PASS for gustiq and mixcore, exit 0.
   * - V9
     - Simulation output under ``build/`` was committed.
     - minor
     - Removed from git.
     - ``git ls-files build`` is empty.
     - Fixed.
   * - V10
     - Comments gave numbers that the resized circuit no longer has.
     - minor
     - Comments of the resized blocks rewritten.
     - Reading.
     - Fixed for gm, bias, caldac, dac bench and rfamp. Two figures in the
       detector's comments (the load drop of about 0.8 V at ss_cold and
       1.4 V at ff_hot) are scaled from an earlier sizing, not measured.
   * - V11
     - ``top`` keeps reltol 1e-3 on one figure at tt, while the function
       row is judged on a trimmed carrier.
     - minor
     - The same comparison at ss_cold on a trimmed carrier.
     - Reltol study (``make study-reltol CORNER=ss_cold CORE=extracted``).
     - Recorded. At ss_cold on the extracted core with codes I -5 and Q +16
       (carrier near its trimmed level) the carrier was 61.91 dB below the
       sideband at reltol 1e-3 and 61.69 dB at 1e-4, the image 58.89 and
       58.75 dB, and the sideband agreed within 0.005 dB. reltol 1e-3 is
       kept.
   * - V12
     - The detector bench's noise left out the modulator's own output
       noise, about 3 dB.
     - minor
     - The injected noise adds the mixcore's output noise at idle with the
       LO held, a fixed figure a corner from ``studies/detector_mixnoise.sp``
       (18.5, 17.0, 19.0 and 19.8 pA per root hertz at tt, ss_cold, ss_hot
       and ff_hot). It is an estimate from ``.noise``.
     - ``detector`` noise.
     - Fixed, as an estimate.

The envelope model, its agreement with the transistors, the logic bench
and the flow brought the cases of the last table. Each was worked with the
runs named in its row.

.. list-table:: Cases of the model, logic and flow work
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - M1
     - The model's DAC vectors taken from the DC dac bench miss the LO
       crossings and the sign bit (V3, V4), so a model built on them
       cannot see what the whole circuit does at code zero.
     - major
     - The model bench takes every bit's carrier vector at each sign, the
       -0 vector, and the idle and full-scale leakage from transient runs
       of bias, mixcore (extracted), both DACs and the output network with
       the LO switching, read on the quads' output current.
     - ``model`` at every corner with 40 samples; ``agree``.
     - Built. See the agreement row below and M3.
   * - M2
     - One model run cost 78 s of CPU, so the residual row's 160 runs
       would take about 3.5 CPU-hours, past the CI budget.
     - blocker
     - Each block deck holds only the blocks its quantity needs (vectors:
       bias, core, DACs, network; law: bias, rfamp, detector, network with
       the quads' common mode injected as the detector bench does;
       threshold: bias and comparator). The vector deck keeps the top
       level's order, so bias, core and DACs draw the same mismatch as in
       the whole circuit; the later blocks draw another, equally valid
       sample.
     - CPU of one run at ss_cold, recorded in the note on the model's run
       time.
     - Met: 26.2 s at ss_cold without mismatch beside four other runs;
       in the CI run of revision 7271b5b the 160 runs took 31.3 s each on average and 40.1 s at the most, and in that of revision d452bda 33.5 s and 47.2 s, eight at a time on 8 cores.
   * - M3
     - With a 20 ps maximum step the carrier of a code near the minimum
       depended on the codes before it, by up to 2 dB at ff_hot, and the
       agreement row missed there (1.945 dB).
     - major
     - The model's runs take 10 ps and the agreement bench's transistor
       sweep 5 ps. Sweeps of 4 ns and 8 ns a code then agree within
       0.002 dB.
     - ``agree`` at every corner.
     - Met: 0.615, 0.293, 0.446 and 0.307 dB at tt, ss_cold, ss_hot and
       ff_hot (CI run of revision 21e5c54). The planted wiring fault was
       caught in the same run. With each code held 2.5 ns instead of
       4 ns, the CI run of revision d452bda gives 0.611 dB at its worst
       (tt) and 0.286 dB at its best, and the fault was caught again.
   * - M4
     - R5's case: the comparator threshold at the detector row's edge and
       +0.5 LSB of DNL at the MSB, at ss_hot, over the usable leakage.
     - major
     - None needed. The budget closes, with little to spare.
     - ``make model-r5`` (98 cases, outside CI).
     - Met: worst residual 40.38 dBc (model, nominal ss_hot parameters of
       revision 21e5c54), 34 cases with cal_fail.
   * - M5
     - The comparator remembered the previous held difference by up to
       0.5 mV, so a threshold taken by single probes failed its fit on two
       of four ss_hot samples once the comparator ran alone.
     - minor
     - The threshold is taken in two passes, each probe following a
       decision of +3 mV or -3 mV, and the two means are averaged.
     - ``model`` at ss_hot with 4 samples.
     - Fixed. Every sample fitted.
   * - M6
     - The logic reads ``cmp`` at the rising edge half a clock after
       ``latch`` rises, so the latch drive and the comparator's decision
       have 10 ns in the flow's constraints, and the path from ``cmp`` to
       ``code_i[4]`` takes about 14.9 ns at the slow corner.
     - minor
     - None in the logic. The constraint is kept and stated in the
       datasheet; the comparator decides within a few ns in the detector
       bench.
     - ``flow`` slow setup slack.
     - Met with 0.127 ns of slow setup slack (CI run of revision
       21e5c54).
   * - M7
     - The stepped logic cases with a 1 LSB comparator offset put the
       decision point on a code, so which neighbour the search ends on is
       a tie that the behavioural comparator and the model break
       differently.
     - minor
     - None. A 1 LSB offset is five times the budget's 0.2 LSB. The cases
       stay in the table as listed misses.
     - ``logic`` bench.
     - ``offset_m1_i6_q-18`` (ends at 7, -16, 2.24 LSB) and
       ``offset_m1_both_m24.9`` (ends at -23, -23 with cal_fail 0) are
       listed misses; ``offset_p1_i6_q-18`` now passes.
   * - M8
     - ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, so
       the whole-circuit run kept its step near 4 ps.
     - major
     - ``xtrtol`` set to 7 in the sign-off configuration and a 10 ps
       maximum step in ``top``. The reltol study's trimmed carrier moved
       by 0.3 dB from 5 to 10 ps, and by 8.7 dB at 20 ps, which was
       rejected.
     - ``top`` at every corner; the note on the whole circuit's run time.
     - Met. In the CI run of revision 21e5c54 the four ``top`` runs took
       1939 to 2180 s against 3101 to 3372 s in the CI run of revision
       10bf87c, and returned the same codes and settle at every corner
       (carrier 50.7, 47.1, 51.8 and 50.8 dB against 50.9, 47.1, 52.0 and
       51.2 dB).
   * - M9
     - In the CI run of revision 21e5c54, 11 of the 160 model runs stopped
       in the comparator's threshold fit: one pass gave the same decision
       at every probe from -1 to +1 mV, or a probe left the latch
       undecided at its read. The residual and settle rows had no value
       for those samples, so the sign-off failed.
     - major
     - Probes reach 4 mV either side and follow 6 mV of their pass's
       sign, one undecided probe a pass is left out of the fit, and a
       quarter of a pass's decisions may stray from its step (two of
       nine), since sample 33 at tt still gave two strays in the next CI
       run (revision 22bf846, stopped after its model runs). The same
       sample's law run parts from a rerun within 10 ns of the hold
       capacitor starting to track, with a quiet level 80 mV apart; the
       cause was not found.
     - ``model`` at every corner with 40 samples.
     - Fixed. All 160 model runs of the CI run of revision 7271b5b gave values, worst residual 45.7 dB.

The review of the finished specification gave the next table, and the
review of the planned next steps (two-clock decisions, the model with
gain, the gain steps) the one after it; its row Y6 comes from a later
reading of the datasheet and README. Rows X10, X11 and Y3 to Y5 belong to
the gain steps and stay open until those are built.

.. list-table:: Findings of the review of the finished specification
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - X1
     - The agreement row compared the transistors with a Python copy of the
       model's equations, so two I-axis bit vectors swapped in the
       Verilog-A model left the agreement error unchanged.
     - major
     - The agreement bench steps the compiled model in ngspice through the
       same codes with the same drive and compares its carrier node.
     - ``agree`` at every corner; a test with two bit vectors swapped in a
       model card against a committed transistor sweep.
     - Built. The agreement bench runs the compiled model through the
       transistor sweep's codes (``benches/model_sweep.sp``). Against the
       committed tt sweep the model card gives 0.424 dB, and 10.5 dB with
       I bits 3 and 4 swapped (``tests/test_agree.py``). The agree fault
       read 24.6 dB at tt on a copy. The CI figures are in the README.
   * - X2
     - The Verilog-A model had no gain: its sideband and gain parameters
       were never used, and the residual's sideband was a Python figure.
     - major
     - Baseband inputs with the fitted complex gains, so that the
       sideband, image and full-scale carrier are model nodes.
     - ``model`` at every corner; a test that halves a gain and sees the
       residual move by 6 dB.
     - Built. Differential I and Q inputs with small-signal and full-scale
       complex gains; the residual and both offsets come from the compiled
       model's output over one period of a full-scale SSB tone. Doubling
       the gains moves the residual by 6.02 dB (``tests/test_model.py``).
   * - X3
     - The law run took the quads' common mode from a comment table that
       predated the final transconductor, and the law fitted from -54 to
       -46 dBm turned over or fell below vss inside the probe range.
     - major
     - Common mode measured in the model's own RF run; the law fitted over
       the whole probe range with a monotonic form and an error where it
       is not.
     - ``model`` at every corner; tests of the law's range check.
     - Built. The common mode comes from the phasors of the quads' output
       currents in the same sample's RF run; the law is fitted from -54 to
       -26 dBm with a monotonic, bounded form and raises ExtractError on a
       turn-over, on leaving the rails or on a poor fit. A settled level
       up to 0.1 V under vss is taken at vss (note on the detector law).
       The detector bench's common-mode table comes from
       ``make study-cm-drain`` on the extracted core at revision a8812da.
   * - X4
     - No planted circuit fault moved a figure of the model.
     - major
     - A slip inside a block that the model's block runs simulate, aimed at
       a nominal model row at every corner.
     - The new fault caught by ``residual_nominal``.
     - Built. Row ``residual_nominal`` and the fault
       ``comparator_latch_inputs_swapped`` (the StrongARM's input gates
       swapped): 18.8 dB at tt and 18.7 dB at ss_cold on a copy, against
       64.4 dB without it (model bench, schematic blocks with the extracted
       core). Caught by the sign-off in the CI run of revision 301d799.
   * - X5
     - The datasheet's detector law was the fitted polynomial, labelled as
       measured.
     - minor
     - Measured hold voltages with the fit drawn over them, each labelled.
     - Reading the plot.
     - Built. ``doc/plots.py detector`` draws hold A at the end of each law
       level (measured, transistors), its settled value fitted to the
       record, and the model's fitted law.
   * - X6
     - Calibration failures at the range edge were not examined.
     - minor
     - ``make model-r5`` prints the counts raised by the clamp and by the
       decision cap; the datasheet states the range over which
       ``cal_fail`` stays low.
     - ``make model-r5``.
     - Built. ``make model-r5`` on revision 301d799 (two-clock logic):
       32 of 98 cases ended with ``cal_fail``, all raised by the clamp and
       none by the decision cap; ``cal_fail`` stayed low for leakage from
       -15.5 to +16.2 LSB on both axes; worst residual 40.12 dB, 40.35 dB
       without ``cal_fail`` (model).
   * - X7
     - The detector's bias diodes lay in another width bin than the pair
       they set, and no bench printed the detector's levels.
     - major
     - Diode in the pair's bin or a recorded reason; the detector bench
       prints det's quiet level, the pre-amplifier's input margin and the
       cascode's margin (target 50 mV, section 2).
     - ``detector`` at every corner, 16 samples.
     - Diode in the pairs' bin (one 7 um device, bias resistor 70 um);
       the detector bench prints the three levels. The 50 mV targets are
       missed: the pre-amplifier margin is negative in samples at ss_cold
       and ss_hot and the cascode leaves saturation in one ff_hot sample
       (note on the detector levels). Stands in ``signoff/pending``.
   * - X8
     - ``caldac``, ``bias`` and the top level had no estimated wire loads,
       where the carrier is most sensitive.
     - major
     - Wire loads from the drawn core's extraction, the DAC outputs as
       matched pairs with a stated imbalance; studies on the extracted
       core by default.
     - ``top``, ``tx``, ``agree``.
     - Built. Wire loads of 0.35 fF/um from the core's extraction on the
       DAC outputs and gate lines, the bias lines, the common sources and
       the detector tap; the DAC outputs of a channel are a matched pair
       and the estimate assumes no imbalance. Studies default to the
       extracted core. tx at tt without mismatch: carrier 69.10 dB with
       the loads against 64.28 dB without (extracted core).
   * - X9
     - The detector bench left out the detector's and comparator's own
       noise.
     - major
     - Their noise from ``.noise`` added to the injected noise, as an
       estimate.
     - ``detector`` margins.
     - Built in part. The detector's and comparator's own noise from
       ``.noise`` in the sampling state is injected, as an estimate
       (detector 394 to 627 uV rms, comparator 328 to 1010 uV rms over the
       corners). The rfamp's baseband noise on the floating square-law
       gates, 2.6 to 4.4 mV rms on the held difference by ``.noise``, is
       printed and not injected; it stands in ``signoff/pending``.
   * - X10
     - Every bench has an ideal supply; the IP states no supply impedance
       or decoupling.
     - major
     - Supply impedance and decoupling stated in the datasheet, with a
       whole-circuit run through them.
     - A make target of that run.
     - Open, with the gain steps.
   * - X11
     - The trim was shown only at the temperature where it was made.
     - major
     - A DAC unit current that tracks the transconductor's gain, or a drift
       row; the iref that the IP expects stated.
     - A drift row at 22 LSB an axis.
     - Open, with the gain steps.
   * - X12
     - Hand-copied figures disagreed between documents.
     - minor
     - README and datasheet results generated from the sign-off's
       values by ``doc/tables.py``.
     - Reading; the tests of ``doc/tables.py``.
     - Built. ``doc/tables.py`` writes the README's results and codes
       tables and the datasheet's characteristics tables from the
       sign-off's spec folder, with tests.
   * - X13
     - Design targets were cited from a document outside the project.
     - minor
     - A table of design targets with reasons in section 2.
     - Reading.
     - Built. Section 2 states every design target once with its
       reason.
   * - X14
     - The datasheet lacked what an integrator needs (iref, LO drive,
       input impedances, conversion gain, noise, power-up timing, drift,
       area).
     - minor
     - Sections added as the parts exist; gain control with the gain steps.
     - Reading.
     - Open, with the gain steps. The calibration sequence of section 6 of
       the datasheet follows the two-clock logic.
   * - X15
     - The calibration-trajectory plot hid the estimate.
     - minor
     - Estimate, probes and ``cal_done`` against 50 ns clocks.
     - Reading.
     - Built. ``doc/plots.py trajectory`` shows each axis's estimate, the
       codes with probe A and probe B marked, latch and ``cal_done``
       against clocks of 50 ns.
   * - X16
     - CI had no margin on the slower machine of the project (114 minutes
       against the limit of 120).
     - blocker
     - Two-clock decisions and a stop after one reversal at 1 LSB, the
       sample benches cut, a main phase at most 0.75 of revision
       bd188e3's, CI within 45 or 90 minutes by machine speed.
     - Clean-clone CI with its wall time and total CPU in the README.
     - Built in part. With two-clock decisions the whole circuit
       calibrated in at most 46 clocks at every corner in the CI run of
       revision 301d799 (README, section 1), against 56 to 59 before. A
       whole-circuit run costs the same CPU a simulated ns as on revision
       bd188e3 (200 ns slice at tt, ratio 1.002, note on the whole-circuit
       run time). The detector bench costs 0.83 of revision bd188e3's CPU
       a run and the model bench 1.02, side by side. The main phase took 4819 s, 0.84 of
       revision bd188e3's on a machine of the same speed, and the whole CI
       92 minutes against 90; both stand in ``signoff/pending``.

.. list-table:: Findings of the review of the next steps
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - Y1
     - With two-clock decisions the next probe A would overwrite hold A
       before the latch decided, since hold A feeds the pre-amplifier's
       first gate until latch falls.
     - blocker
     - The latch fires in the first half of the clock after probe B and
       samp_a rises only at that clock's falling edge, after the latch
       has fallen; az takes the first half of probe B. The model's hold
       time constant is fitted.
     - ``detector`` with an adversarial next probe; hold settling at
       ss_cold; logic bench; ``top`` at every corner.
     - Built with hold A sampling in the second half of its clock. The
       detector bench takes the next probe at -45 dBm from the latch edge.
       Hold A covers 95.0 % of a step in its 25 ns at ss_cold with 0.35 pF
       holds and 4.5 um gates (``make study-detector-settle``, schematic).
       The model fits its hold settling (7.5 ns loaded at tt, 10.5 ns at
       ss_cold). The timing leaves an offset toward sample A of about
       15 mV at ss_hot, which stands in ``signoff/pending``.
   * - Y2
     - Two-clock decisions alone do not reach 42 clocks, since decisions
       on one axis wait for cmp.
     - major
     - At most 46 clocks at every corner, with a stop after one reversal
       at 1 LSB.
     - ``top`` at every corner; the model's settle figure.
     - Met in the CI run of revision 301d799 (README, section 1). A run
       at ss_cold with the earlier detector (0.5 pF holds) took 50 clocks
       after two decisions on pairs 0.5 dB apart went against hold A's
       residue (note on the calibration at ss_cold).
   * - Y3
     - Nothing holds full gain during calibration.
     - major
     - Full gain forced while ``cal_done`` is low.
     - Logic bench case with gain 3 at reset.
     - Open, with the gain steps.
   * - Y4
     - The DAC steps by exactly 2 and the transconductor does not.
     - major
     - Whole pair units switched, the DAC scaled alike, the DAC's carrier
       made to follow the transconductor's Gm.
     - Step, carrier-at-step and drift rows.
     - Open, with the gain steps.
   * - Y5
     - Step segments would push the whole-circuit run past its cap.
     - major
     - The carrier at each step from one command bench with the model's
       codes.
     - CI wall time.
     - Open, with the gain steps.
   * - Y6
     - The datasheet and README said the detector bench injects the path's
       whole noise.
     - minor
     - Both state which noise is injected and which is not.
     - None; documents only.
     - Done; the rfamp's baseband noise stays in ``signoff/pending``.

2 Design targets
================

The targets below are the design's own, set where no row of the
specification reaches. Each is stated here once, with its reason, and the
other documents refer to this table. A target is not a row of the
sign-off. Where one is missed, the miss stands in ``signoff/pending``.

.. list-table:: Design targets
   :header-rows: 1
   :widths: 26 22 52

   * - quantity
     - target
     - reason
   * - peak differential signal current
     - 1.2 mA at full scale
     - Gives -16.7 dBm of wanted sideband at tt (2/pi of the current into
       the 86 ohm of coil and next stage, the level plan), 5.3 dB over the
       sideband row for switching loss and ss_hot.
   * - DAC LSB
     - 3.6 uA
     - 1/333 of the signal current, so one LSB of carrier lies 50.5 dB
       below the wanted sideband.
   * - probe step and usable code range
     - 7 LSB, estimate within -24 to +24
     - Converged probes sit near -50.2 dBm at the output, where the
       detector decides, and the probes never leave the DAC's range of
       -31 to +31.
   * - residual error budget
     - 1 LSB dither, 0.2 LSB comparator threshold and 0.25 LSB DNL an
       axis, 2.05 LSB for both axes
     - -44.2 dBc at tt and about -43.6 dBc at ss_hot, about 4 dB inside
       the residual row's 40 dB.
   * - comparator residual offset
     - 1 mV after auto-zero, with mismatch
     - Keeps the decision threshold inside the budget's 0.2 LSB at the
       converged probes.
   * - detector held difference, -51 against -49 dBm
     - at least 3 mV at every corner, with mismatch
     - Three times the comparator's residual offset, so that the detector
       row's decisions are set by the carrier.
   * - rfamp gain at 2 GHz
     - at least 26 dB at every corner
     - Lifts the converged probes into the square-law stage's range with
       the held difference above its target at the hot corners.
   * - detector levels
     - det's quiet level, the pre-amplifier's input margin to its ceiling
       and the cascode's drain-source margin, each at least 50 mV at every
       corner
     - A level closer than that to its limit leaves the square law or the
       pre-amplifier out of its working region at a corner or a sample.
   * - change of an offset's carrier from idle to full scale
     - at most 0.5 LSB an axis at every corner
     - The search runs while the baseband is idle and the residual counts
       in transmission.
   * - carrier of DAC code +0 against -0
     - at most 0.25 LSB
     - An axis whose optimum lies near zero dithers across the sign.
   * - DAC cascodes and transconductor tails
     - cascodes at least 50 mV in saturation at the corner's
       common-source plateau; tail drain-source voltage at least Vdsat +
       50 mV over the full-scale cycle
     - Holds the DAC's DNL and the transconductor's gain over the corners.
   * - calibration time of the whole circuit
     - at most 46 clocks at every corner
     - The product's calibration time, and almost all of the whole-circuit
       run's CPU. Two-clock decisions and a stop after one reversal at
       1 LSB reach it.
   * - CPU of a whole-circuit run
     - 20 minutes a corner (first cut), since replaced by the CI budget
     - The whole-circuit runs set CI's length.
   * - CPU of a model run
     - 30 s
     - The residual row runs 160 model instances in CI.
   * - CI
     - sign-off main phase at most 0.75 of revision bd188e3's on the same
       machine; the whole CI within 45 minutes on a machine whose tx runs
       take at most about 84 s, and within 90 minutes where they take 167
       to 205 s
     - CI stops at 120 minutes, and the machines of the project differ in
       speed by about 2.
