Design review
=============

The plan of the follower was reviewed before any circuit was designed, by
working concrete cases through it by hand. The table keeps each fault that
was shown, its fix and the run that now covers it. A second reading of the
plan added case S1. Where a row says "open", the case is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and where it stands
   * - R1
     - Switch gates taken from lvt stacks do not track the standard switches
       over corners. Set for tt, the hand-overs close to about 20 mV apart at
       ss_cold and the 1:3 ring latches.
     - high
     - Each switch gate comes from a replica of the switch stacked on a
       replica tail held just inside triode (``follower_bias``).
     - ``handover`` bench at every corner, rows ``handover_ring``,
       ``handover_hysteresis`` and ``handover_tail``. Met: ring gain at most
       0.016 (ss_cold), no hysteresis, largest tail 45.5 uA.
   * - R2
     - A loop bench with inputs about 0.2 V apart steps over the hand-overs,
       so a failing spread can pass.
     - high
     - The loop bench steps the input by 20 mV over the whole range, and the
       measurement code refuses a coarser grid.
     - ``loop`` bench; measurement tests with a narrow GBW peak between
       coarse points. ``make loop-fine`` reruns the loop bench at 5 mV steps
       outside CI and keeps the result in ``runs/loop_fine.txt``. It agreed
       with the 20 mV grid within 0.1% in GBW and spread at ss_cold and
       ff_hot.
   * - R3
     - The gm peak inside a hand-over is about 1.22 times mid-rail, above the
       range ends, and a pair skew at sf_hot or fs_hot pushes the spread to
       1.3.
     - medium
     - Spread budgeted on the peak. The pairs are still to be sized for
       equal gm at 105 C.
     - ``loop`` bench prints where the largest and smallest GBW fall. Open:
       spread 1.40 at sf_hot.
   * - R4
     - R1 and R2 set to 1/(gm(O1) + gm(O2)) leave a right-half-plane zero
       near 90 MHz at ff_hot.
     - medium
     - R1 and R2 are each above 1/gm of their own output device (4.8 kOhm
       against about 2 kOhm).
     - ``output_zero`` bench (the output stage alone, both gates driven) at
       every corner, row ``output_zero``. Met: the real part keeps its sign
       up to 1 GHz. With R1 and R2 cut to 0.5 kOhm it turns negative.
   * - R5
     - With 1 pF Miller capacitors the GBW at sf_hot and fs_hot is about
       8.5 MHz and the 500 kHz rejection about 25 dB.
     - medium
     - C1 = C2 = 0.8 pF.
     - ``loop`` and ``supply`` benches. Rejection met at every corner
       (33.5 dB worst). GBW open at fs_hot and ff_hot.
   * - R6
     - At ss_cold the pairs take 1.34 V of a 1.52 V stack, and the nfet
       pair's body effect removes the overlap.
     - medium
     - Both pairs have their bodies on their common source. Tails are in
       weak inversion.
     - ``handover`` bench, row ``handover_overlap``. Met at 80 mV at
       ss_cold, the row's limit.
   * - R7
     - O1 at IC 6 with the floating P device in the vdd well needs 1.70 V
       at ss_cold, so the output idle current collapses.
     - medium
     - The floating P devices and their replica have their bodies on their
       sources. O1 runs at low density.
     - ``quiescent`` and ``follow`` at ss_cold met. The fast-pfet corners
       show the opposite limit, which is open.
   * - R8
     - A settling model with one slew rate and mid-rail loop figures is 16
       to 23% high.
     - high
     - The model integrates the slew current against the output level.
     - Not built yet (``model`` in the pending list).
   * - R9
     - A planted 1:1 mirror moves the spread only to about 1.3.
     - high
     - The planted fault wires the P switch's gate to tailp.
     - Not built yet (``fault_switch_gate`` in the pending list).
   * - R10
     - The 10 kOhm source adds about 41 uV rms to the output noise.
     - low
     - The noise bench makes the source resistor noiseless and runs once
       more with it noisy.
     - ``noise`` bench, row ``noise_source`` at tt. Met: 40.8 uV against
       40.7 uV in theory.
   * - S1
     - No row looked for the tail ring latching during power-up at ss_cold,
       since the start-up bench judged only the output.
     - medium
     - The ``startup`` bench compares both tail currents after the supply
       ramp with the operating point.
     - Row ``startup_tails`` at every corner. Met: the largest departure is
       0.002%. No latch was seen, so no lockout was added.
