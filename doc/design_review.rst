.. ------------------------------------------------------------------------
.. design_review.rst   design review findings and where they stand
.. ------------------------------------------------------------------------

=============================
GUSTIQ design review findings
=============================

1 Findings
==========

The architecture plan was reviewed before any circuit was designed. The
first table holds every finding of that review, with the failing case, its
severity, the fix or the reason for none, the test or run that covers it,
and where that figure stands now. A second review of the plan followed, and
its cases that held are in the second table. Figures name the run that made
them and come from the schematic unless marked otherwise.

.. list-table:: Findings of the review of the architecture plan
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
     - Open. CI run of revision 6cb3834 (schematic): tail margin 64 mV at tt, 18.6 mV at ss_cold and -0.9 mV at ss_hot; input margin -90 to -204 mV at every corner, because the input devices enter triode in the common-source dip at each LO crossing. The offset study (schematic, kit process corner with typical R and C) gives a 26 mV offset as 20.0 LSB at tt and 22.4 LSB at ss_cold, changing by 0.25 LSB and 0.11 LSB from idle to full scale.
   * - R2
     - Leakage beyond the clamp, a comparator offset or a stuck ``cmp`` leave
       the search at the clamp with no reversal, so ``cal_done`` never rises.
     - major
     - A move that the clamp blocks counts as a reversal, a cap of 60
       decisions raises ``cal_done``, and ``cal_fail`` flags a code at the
       clamp or a run at the cap.
     - Icarus search cases (``make test-logic``), each ending within 512
       clocks with the expected ``cal_fail``, under a time-out of 1024
       clocks.
     - Met. The Icarus cases end within 68 clocks (interior) and 188 clocks (cap), each with the expected cal_fail, except two listed misses with a 1 LSB comparator offset, five times the budget's 0.2 LSB.
   * - R3
     - The transistor run of the whole circuit needs 20 to 85 CPU-minutes a
       corner, past the default run limit.
     - blocker
     - Decisions pipelined at 3 clocks, an 8-clock wait, its own
       ``minutes``, reltol 1e-4, the rate measured on a short slice first.
     - ``top`` at tt and ss_hot, with the run times recorded.
     - Open. A 0.5 us slice with stand-ins for the DAC and detector path took 137 s (reltol 1e-4). With every block on transistors the rate was 2.1 s a ns at reltol 1e-4, and 0.56 s a ns after matched fingers were merged into multi-finger devices at reltol 1e-3. The four ``top`` runs then took 36 to 42 minutes each, inside their 90-minute limit but past the 25-minute target.
   * - R4
     - The CI budget left out the fault phase and underpriced the model runs.
     - blocker
     - Model runs held to 20 s, faults aimed at the cheapest row, the budget
       counts faults and the analog configuration.
     - A timed whole CI run with per-bench times, in the README.
     - Recorded. The per-bench CPU times and the wall time of the CI run are in the README. The faults and the analog configuration are not built yet.
   * - R5
     - A detector path that only just resolves 2 dB at -50 dBm lets the
       residual reach -40.0 dBc at tt and -38.9 dBc at ss_hot.
     - major
     - Signal current 1.2 mA, LSB 3.6 uA, probe step 7 LSB, and a detector
       path designed to resolve 0.6 dB at -50 dBm.
     - ``detector`` prints ``margin_mv`` for every sample; a recorded run
       at tt gives the held difference for -50.0 against -50.6 dBm.
     - Met on the detector bench (schematic, CI run of revision 6cb3834): correct = 2 in all 64 runs (4 corners, 16 samples); margin_mv from 2.2 mV (ff_hot) to 87 mV (ss_cold). The -50.0 against -50.6 dBm run is recorded in the README. In the whole circuit the path is saturated by the quads' common mode, which the bench does not inject yet (W1).
   * - R6
     - With a fixed bias and DC-coupled stages the rfamp loses its gain at
       ss_hot and stage 1's offset compresses stage 3, so the held difference
       falls under the comparator's resolution.
     - major
     - Every rfamp stage ac-coupled, 26 dB or more at 2 GHz at ss_hot, the
       detector target set at ss_hot with mismatch.
     - ``detector`` at ss_hot with 16 samples.
     - Met on the detector bench at ss_hot (schematic, CI run of revision 6cb3834): correct = 2 and margin_mv 14.2 to 26.0 mV over 16 samples, rfamp gain 32.2 to 33.2 dB at 2 GHz. The bench has no common mode yet (W1).
   * - R7
     - The review took the sideband as 4/pi of the signal current times the
       load, 6 dB above the plan.
     - none
     - Not a fault. A centre-tapped load of differential resistance R gives
       R/2 per unit of differential current, so 2/pi of the current times R
       is right.
     - ``tx`` sideband at tt against the plan's -16.7 dBm.
     - Confirmed: the tx sideband at tt is -16.57 dBm (schematic, CI run of revision 6cb3834) against the plan's -16.7 dBm.

.. list-table:: Cases of the second review of the plan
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
     - Fixed in the logic and the detector bench (which copies the logic's timing with PWL sources rather than running the logic). The model's threshold extraction is not built yet.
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
     - Measured, model not built yet. The offset study gives 0.25 LSB at tt and 0.11 LSB at ss_cold, under 0.5 LSB, for a 26 mV offset on I alone with typical R and C. One-off fixed-code runs at the ss_cold corner (high R and C) with the ``top`` bench's offsets on both axes put the carrier's zero at I -3.65, Q 16.1 at idle and I -4.0, Q 16.5 with the full-scale tone, a change of 0.53 LSB, at the proposed 0.5 LSB. The model's two leakage vectors stand in the pending list with the model.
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
     - Open, in the pending list. The cause was found with fixed-code
       runs at ss_cold. A trial with the split capacitor and 150 or 75
       ohm tail resistors fixed the decisions at ss_cold but put the rfamp
       tails in triode at ss_hot, where the detector row then failed in
       one sample of 16, so it was taken out. The note on the detector
       swamped by the quads' common mode gives the runs.

