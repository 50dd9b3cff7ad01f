Design review
=============

The plan of the follower was reviewed before any circuit was designed, by
working concrete cases through it by hand. The table keeps each fault that
was shown, its fix and the run that now covers it. A second reading of the
plan added case S1. Cases L1 to L7 come from a review of the first working
circuit, V1 to V5 from a review of the revised headroom plan, W1 to W5
from a review of the range-end plan after the core was drawn, and X1 to
X4, X8 and X10 to X12 from the review of the range ends after the sizing
sweeps. Cases Z1 to Z4 come from running the searched core between the five
corners, under mismatch at fs_hot, and from reading its noise bench and its
design failures document. Where a row says "open", the case is listed in
``signoff/pending``. ``make sizing`` keeps every sweep point named below in
``runs/sizing.txt``. The figures in the last column are those of point L3
of ``runs/sizing.txt`` and its drawn core: extracted figures from
``signoff run signoff/follower.toml`` of this revision, and schematic
figures from point L3 of ``make sizing``, ``signoff run
signoff/follower_schematic.toml`` or ``make op-table``. Where a row quotes
a sweep or an attempt of an earlier sizing, it says so.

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
       0.0099 (ss_cold), no hysteresis, largest tail 48.4 uA (ff_hot).
   * - R2
     - A loop bench with inputs about 0.2 V apart steps over the hand-overs,
       so a failing spread can pass.
     - high
     - The loop bench steps the input by 20 mV over the whole range, and the
       measurement code refuses a coarser grid.
     - ``loop`` bench; measurement tests with a narrow GBW peak between
       coarse points. ``make loop-fine`` reruns the loop bench at 5 mV steps
       outside CI and keeps the result in ``runs/loop_fine.txt``. On the
       drawn core of this revision it agreed with the 20 mV grid within
       0.02% in GBW and spread at ss_cold (spread 1.1429 and 1.1431) and
       ff_hot (1.2873 and 1.2874).
   * - R3
     - The gm peak inside a hand-over is about 1.22 times mid-rail, above the
       range ends, and a pair skew at sf_hot or fs_hot pushes the spread to
       1.3.
     - medium
     - Spread budgeted on the peak. The pairs are still to be sized for
       equal gm at 105 C.
     - ``loop`` bench prints where the largest and smallest GBW fall. On
       the extracted core the spread is 1.229 at sf_hot (also held by the
       row ``gbw_spread_slow_pfet``) and 1.280 at fs_hot, both met.
   * - R4
     - R1 and R2 set to 1/(gm(O1) + gm(O2)) leave a right-half-plane zero
       near 90 MHz at ff_hot.
     - medium
     - R1 and R2 are each above 1/gm of their own output device (4.5 kOhm
       against about 2 kOhm).
     - ``output_zero`` bench (the output stage alone, both gates driven) at
       every corner, row ``output_zero``. Met: the real part keeps its sign
       up to 1 GHz, with a lowest ratio of 0.43 at ss_cold on the
       schematic. With R1 and R2 cut to 0.5 kOhm it turns negative.
   * - R5
     - With 1 pF Miller capacitors the GBW at sf_hot and fs_hot is about
       8.5 MHz and the 500 kHz rejection about 25 dB.
     - medium
     - C1 = C2 = 0.8 pF.
     - ``loop`` and ``supply`` benches. Met on the extracted core: 32.0 dB
       at 500 kHz at sf_hot and 8.32 MHz at fs_hot, with C1 and C2 now
       drawn at 23.21 x 23.21 um.
   * - R6
     - At ss_cold the pairs take 1.34 V of a 1.52 V stack, and the nfet
       pair's body effect removes the overlap.
     - medium
     - Both pairs have their bodies on their common source. Tails are in
       weak inversion.
     - ``handover`` bench, row ``handover_overlap``. Met at 95 mV at
       ss_cold.
   * - R7
     - O1 at IC 6 with the floating P device in the vdd well needs 1.70 V
       at ss_cold, so the output idle current collapses.
     - medium
     - The floating P devices and their replica have their bodies on their
       sources. O1 runs at low density.
     - ``follow`` at ss_cold met (0.54 mV extracted), with 18 uA of idle
       current in O1 on the schematic (``make op-table``). At the fast-pfet
       hot corners the idle current is 80 uA (fs_hot) and 95 uA (ff_hot),
       and the follow row is met there too (2.43 mV at fs_hot).
   * - R8
     - A settling model with one slew rate and mid-rail loop figures is 16
       to 23% high.
     - high
     - The model integrates the slew current and the Miller capacitance
       against the output level from block runs, and takes its loop from
       the loop gain at 1.3 V (the Miller integrator and a fitted stage
       after it).
     - ``model`` bench at all five corners, row ``model_settling``, and
       the unit test of a hand-computed ramp with two slew rates
       (``tests/test_model.py``). Met in ``signoff run
       signoff/follower.toml`` on the extracted core: 4.9% at tt, 4.6% at
       ss_cold, 0.5% at ff_hot, 1.5% at sf_hot and 4.3% at fs_hot, since
       the fit drops pole and zero pairs above its band that cancel (on an
       earlier sizing one at 36 MHz had put ff_hot at 64%). On the same
       block results a model with one slew rate and the mid-rail pole pair
       is 20% high at tt, 22% at ss_cold, 5% at ff_hot, 17% at sf_hot and
       9% at fs_hot (row "settling, one slew rate and mid-rail loop" of
       ``make model-report``).
   * - R9
     - A planted 1:1 mirror moves the spread only to about 1.3.
     - high
     - The planted fault wires the P switch's gate to tailp.
     - ``[[fault]]`` of ``signoff/follower.toml`` (patch
       ``tests/faults/switch_gate_tailp.patch``), which must fail
       ``spec:gbw_spread``. The patch changes the schematic and the layout
       script alike. The fault is aimed at the project's row
       ``gbw_spread_typical``, because the locked row fails at the hot
       corners without it, where signoff cannot count a catch. In ``signoff
       run signoff/follower.toml`` on the extracted core the spread with the
       fault is 1.59 at tt, against 1.186 without it. Caught.
   * - R10
     - The 10 kOhm source adds about 41 uV rms to the output noise.
     - low
     - The noise bench makes the source resistor noiseless and runs once
       more with it noisy.
     - ``noise`` bench, row ``noise_source`` at tt, now held against the
       resistor's 4kTR through the closed loop of the same run
       (``source_loop_uv``, case Z3). Met on the extracted core: the
       measured share is 38.98 uV, below the 40.7 uV of a flat 4kTR, and
       the 4kTR through the loop is 38.99 uV, 0.011% apart.
       ``tests/test_noise.py`` holds known-answer tests on a single-pole
       stand-in.
   * - S1
     - No row looked for the tail ring latching during power-up at ss_cold,
       since the start-up bench judged only the output.
     - medium
     - The ``startup`` bench compares both tail currents after the supply
       ramp with the operating point.
     - Row ``startup_tails`` at every corner. Met: the largest departure is
       0.002% (fs_hot). No latch was seen, so no lockout was added.
   * - L1
     - At fs_hot and ff_hot O1 idles at \|Vgs\| 0.18 V and 0.24 V, the P
       summing source and cascode sit in triode, and the loop gain at
       mid-rail falls to 44 dB.
     - high
     - Longer O1, lower floor above gp. Tried together in attempts 4 to 7
       of the design failures document. Attempt 4 raised the fs_hot loop
       gain at mid-rail to 76.9 dB, but the GBW at the top of the range fell
       below 8 MHz, so no attempt was kept.
     - ``loop`` bench prints ``gain_min_db`` (stretch row ``gain_min``);
       ``make op-table``. Open: 35.4 dB at the 1.52 V end at fs_hot on the
       extracted core (``loop_gain_min`` in the pending list). The loop
       gain at mid-rail there is 49.0 dB (``gain_mid_db``).
   * - L2
     - At a 0.1 V input at fs_hot the loop gain is 22 dB, the GBW 8.3 MHz
       and the follow error 6.9 mV.
     - high
     - Fold nodes from replicas, class-AB idle current within a factor of
       two. Tried in attempts 4 and 6, not kept.
     - ``follow`` and ``loop`` at fs_hot and ff_hot, and ``make crossings``
       at ff with 1.62 V and 105 C. Met on the extracted core: 2.43 mV at
       fs_hot and 1.61 mV at ff_hot. The crossing gives 2.37 mV
       (``runs/crossings.txt``).
   * - L3
     - The gain margin at ff_hot is 10.2 dB against a limit of 10, and
       extraction adds capacitance at gp, gn and out.
     - high
     - Compensation for 12 dB and 60 degrees on the schematic. R1 and R2
       were swept from 2.9 to 6.7 kOhm, and the gain margin peaks at the
       present 4.8 kOhm.
     - ``loop`` at every corner and at the crossings. The first drawn core
       gave 9.91 dB at ff_hot extracted. With the summing sources at 100/2
       and C1 and C2 at 19.7 um (extraction attempt 4 of the design
       failures document) the row was met at 10.17 dB at ff_hot. Point L3
       gives 13.61 dB at ss_cold and 14.50 dB at ff_hot extracted
       (15.08 dB worst on the schematic, at ff_hot). The crossing at ss,
       -40 C with res and cap low gives 49.0 degrees and 9.53 dB extracted
       (51.9 degrees and 10.5 dB on the schematic), against 59.8 degrees
       and 10.42 dB on the centred core and 52.7 degrees and 9.48 dB on
       point hot2.r8c4, and is listed (``crossing_ss_cold_rc_low``,
       ``runs/crossings.txt``).
   * - L4
     - The spread at tt is 1.27, with the plateaus above the both-pairs
       middle and the tails in triode at the range ends.
     - medium
     - Budget the spread from the plateaus, the hand-over peak and the
       range-end loss. The 1:3 ratio stays.
     - ``loop`` prints where the largest and smallest GBW fall
       (``gbw_max_at_mv``, ``gbw_min_at_mv``). On the extracted core the
       largest at tt is at the N-side hand-over (1.30 V) and the smallest
       near mid-rail (0.82 V).
   * - L5
     - The start-up row reads 0 us, because the output follows a 10 us
       supply ramp.
     - medium
     - ``startup`` ramps the supply and reference in 1 us and reads nets
       only. The tail-latch check keeps its 10 us ramp in ``tails``.
     - ``startup`` at every corner (row ``startup``); ``tails`` at every
       corner in ``signoff/follower_schematic.toml`` (row
       ``startup_tails``). On the extracted core the row reads at most
       10 ns after the 1 us ramp ends (fs_hot). The bench also prints the
       time from the start of the ramp, 0.84 us at tt and 0.91 us at
       ss_cold.
   * - L6
     - The handover, start-up tail and output-zero benches probe devices by
       instance name, which extraction renumbers.
     - medium
     - Device-probing benches moved to ``signoff/follower_schematic.toml``,
       which always simulates the schematic. A test checks that no bench of
       ``signoff/follower.toml`` probes a device.
     - ``signoff run`` on both configurations; ``tests/test_probes.py``.
   * - L7
     - The overlap row reads exactly its 80 mV limit at ss_cold on a 5 mV
       sweep.
     - low
     - The row's about-text states that it is counted on the 5 mV grid and
       can read up to 5 mV off the true span.
     - ``handover`` at ss_cold, row ``handover_overlap``: 95 mV on the
       leaves. The crossing at ss, -40 C with res and cap low reads 95 mV
       as well.
   * - V1
     - The measured P summing source and cascode need 0.38 to 0.41 V at
       ff_hot and fs_hot, above the plan's floor.
     - high
     - Summing sources 400/4, P cascodes 120/0.5, fold nodes from replicas.
       Tried in attempts 4 and 6 (cascp from a replica of the summing
       source under a narrow cascode diode). Alone, it left the corner
       figures within 2% of the first circuit. Not kept, so RCP and RCN
       still set the fold nodes.
     - Operating-point table at 105 C (``make op-table``): with the
       summing sources at 246.72/2 um the P summing source and cascode are
       at -8 and -139 mV of saturation margin at mid-rail at fs_hot. They
       stay a margin item, now of the loop gain and the DC accuracy at
       fs_hot (stretch rows ``gain_min`` and ``psrr_10k``, both open),
       since the spread row is met.
   * - V2
     - An O1 dense enough for 0.35 V at fs_hot cannot saturate 0.1 V from
       the rail, and R1's zero moves to the right half-plane.
     - high
     - O1 at L = 1 um near IC 2 at 105 C, R1 from gm(O1) at VDD-0.1 V.
       O1 at 100/1 and 160/1 was tried (attempts 4 and 5). At 54 uA it
       needs about 0.14 V to saturate, and its current rises at the top of
       the range, so the GBW there fell to 6.7 to 7.0 MHz at fs_hot.
     - ``loop``, ``output_zero`` and ``follow`` at every corner. O1 is at
       L = 0.56 um in point L3, and the spread row is met without the
       longer O1.
   * - V3
     - A longer O1 lowers the second pole to 60 to 75 MHz at ff_hot.
     - high
     - Miller capacitors 1.4 times larger, tails raised. With O1 at
       L = 1 um and 0.8 pF capacitors the phase margin at ff_hot was 42
       degrees (attempt 7), and with 1.15 pF it was 58.8 degrees.
     - ``loop`` at ff_hot at both range ends, schematic and extracted.
       Not kept with O1, see V2. On point L3 the phase margin at ff_hot is
       69.6 degrees extracted and 70.8 on the schematic.
   * - V4
     - The floating P device (8/0.35) and its replica run at very
       different Vds, so the idle current follows the P corner.
     - medium
     - Floating P device and replica at L = 1 um. In attempt 4 the idle
       current at mid-rail went from 73.8 to 41.8 uA at fs_hot (27.4 uA at
       ss_cold), within a factor of two. Not kept, see V2.
     - ``quiescent`` and the operating-point table at every corner.
   * - V5
     - The spread at tt is about 4% above the pairs' gm law.
     - high
     - Found on the loop bench and the operating points at tt: the tail
       currents do not change between 0.1 V and 0.2 V, while O1 and O2
       leave saturation at the range ends (at 1.7 V O1 carries 51.6 uA with
       gm 602 uS and gds 289 uS, against 16 uS at 0.1 V). The output stage's gain, not the tails,
       sets the range-end loss.
     - ``loop`` at tt on the 20 mV grid, with ``make op-table``.
   * - W1
     - Budgeting the spread as end loss times peak over mid-rail gives 1.38
       at tt, where the measured spread is 1.28, because mid-rail is a dip
       below both single-pair plateaus.
     - high
     - Each end is budgeted as the peak over its own plateau times its own
       loss. The loop bench prints the GBW at 0.1 V, 0.2 V, VDD-0.2 V and
       VDD-0.1 V, the peak, and the four factors.
     - ``loop`` bench at every corner, with measurement tests of the new
       figures at known GBWs in both orders of the ends. On the extracted
       core of point L3 the spread is that product at the binding end at
       ff_hot, sf_hot and fs_hot (at ff_hot a peak of 1.129 over the P
       plateau and a low-end loss of 1.140 give 1.287, at fs_hot 1.033 over
       the N plateau and a top loss of 1.238 give 1.280). At tt and ss_cold
       the smallest GBW lies near mid-rail. Done.
   * - W2
     - The low-end loss at ff_hot (1.44) was booked to the P pair's drain
       headroom, while the P pair has 122 mV of margin there and the loss
       follows O2's margin at 0.1 V over the corners.
     - high
     - The low end is booked to O2 and the idle current. The dp replica is
       a margin item, and the summing mirror keeps its offset share.
     - ``make op-table`` at 0.1 V at every corner and ``loop`` at ff_hot
       and fs_hot. On the drawn core of that review O2 was 80 and 70 mV in
       triode there, with low-end losses of 1.44 and 1.53. On point L3,
       with O2 at L = 0.25 um, it is 2 mV in triode at ff_hot and has 4 mV
       of margin at fs_hot on the schematic, and the losses are
       1.140 and 1.156 on the extracted core. Met with the spread row.
   * - W3
     - At fs_hot O1 needs \|Vgs\| of at least 0.3 V for the summing stack,
       which at L = 1 um leaves it at pinch-off with 0.1 V across it, so the
       top loss is at least 1.11 to 1.17 and the spread at least 1.33 with
       today's peak over the N plateau.
     - high
     - The floor is written into the design failures document with each
       factor at each hot corner and the limit that sets it. The pairs
       balanced at 105 C or O1's current lowered near the top are the ways
       past it.
     - ``loop`` at fs_hot on the 20 mV grid and O1 at VDD-0.1 V in
       ``make op-table``: on point L3 the top loss at fs_hot is 1.238 on the
       extracted core, with O1 39 mV in triode on the schematic. On earlier
       sizings, balancing the pairs (attempt 10, sweep pairs) and a share
       leg that halved O1's current at the top (attempt 11) lost the gain
       margin, and the local searches that gave point hot2.r8c4 lowered
       both peaks over the plateaus (1.082 to 1.061 and 1.059 to 1.044 at
       fs_hot, extracted) and both end losses (1.246 to 1.219 and 1.272 to
       1.239), which met the spread at 1.293. On point L3 the peaks at
       fs_hot are 1.035 and 1.033 and the spread 1.280.
   * - W4
     - Larger tails with 40 uA summing sources leave the floating pair about
       11 uA at the top, the translinear loop raises O1's current where it is
       least saturated, and wider tails without wider pairs take about 40 mV
       of the overlap at ss_cold.
     - high
     - A share compensation lands with any tail increase, and the pairs
       widen with the tails.
     - ``loop`` and ``make op-table`` at the top at fs_hot and sf_hot.
       Attempt 11, on an earlier sizing, held the class-AB branch current
       at the top (O1 from 68 to 37 uA at tt) without a tail increase, and
       was not kept. On point L3 the overlap at ss_cold is 95 mV
       (``handover``).
   * - W5
     - Summing sources of 400/4 put four times the junction and overlap of
       100/2 on dn1 and dn2, which costs about 1 to 1.5 dB of gain margin at
       ff_hot against 0.17 dB to spare.
     - high
     - The lower Vds,sat comes from W/L at L = 2 um (200/2), and the fold
       node capacitance is budgeted against the gain margin.
     - ``loop`` at ff_hot on a design copy with the extracted core's wire
       loads of an earlier sizing: sources at 200/2 and P cascodes at
       120/0.5 each cost 0.4 to 0.7 dB, so neither was kept then. Point L3
       has the summing sources at 246.72/2 um and the P cascodes at
       52.35/0.5 um, with the gain margin at ff_hot at 14.50 dB on its
       extracted core.
   * - X1
     - A steady idle current over the corners (floating devices and
       replicas at L = 1 um) lowers O1's idle \|Vgs\| at fs_hot to 150 mV,
       puts the P stack 212 mV into triode and lifts the spread to 2.09.
     - high
     - The steady idle current is withdrawn as a target. The idle current
       at ff_hot and fs_hot is left where the room above gp needs it.
     - ``make sizing`` sweeps c2 and floor, on an earlier sizing: floating
       P devices at L = 0.5 um lower the idle current at fs_hot from 102 uA
       to 31 to 81 uA, and every such point raises the ramp error at fs_hot
       (5.8 to 45 mV against 3.1). On the point kept then (sweep idle)
       L = 0.5 and 0.75 um give 61 to 75 uA at fs_hot and take the GBW
       there below 8.2 MHz. Point L3 keeps L = 0.36 um, with 80 uA at
       fs_hot in ``make op-table``.
   * - X2
     - The floors of W3 implied 1.3 at fs_hot by sizing, but three sweeps
       reached 1.45 and 1.46 at ff_hot and fs_hot at best with every other
       row held, because both ends bind at once.
     - high
     - The third sweep's point is centred for the ramp error and the
       margins, and the front of spread against the other rows is recorded.
     - ``make sizing``, with the front in the design failures document
       ("The spread at the fast-pfet hot corners on the full core"). The
       local search of ``make sizing-search`` then moved many sizes at once
       and met the row at every corner ("Local search for the spread at
       every corner"), and the linear searches lin to lin3 held it at -40 C
       as well ("Searches for the grid and the samples").
   * - X3
     - Scaling the input gm with the Miller capacitors lowers the gain
       margin at the fixed 2 pF load and raises the spread.
     - medium
     - Current is not used as a margin lever. The crossing's margin comes
       from C1, C2 and R1, R2.
     - ``make sizing`` sweeps centre, centre2, final and miller (C1 and C2
       at 20.2 to 23.2 um, R1 and R2 at L = 14 to 20 um). On point
       hot2.r8c4, C1 and C2 at 22.76 um with R1 and R2 at 18.77 um gave the
       ss_cold crossing with res and cap low 55.4 deg and 10.4 dB on the
       schematic, and 52.7 deg and 9.48 dB on the extracted core. Point L3,
       with C1 and C2 at 23.21 um and R1 and R2 at 14.93 um, gives 51.9 deg
       and 10.5 dB on the schematic and 49.0 deg and 9.53 dB extracted
       (``make crossings``, listed). The searches that met the spread moved
       the crossing's margins into it (search hot3, and lin to lin3 for the
       grid and the mismatch samples). Sweep cross on L3 buys 2.1 to
       5.6 deg there on the schematic, but raises the spread at ff_hot to
       1.29 to 1.30 and the worst mismatch sample to 1.33 to 1.36, or takes
       the GBW at fs_hot to 8.1 MHz. Wider pairs, which raise the input gm,
       took that crossing's gain margin below 10 dB on an earlier sizing
       (sweep pairs).
   * - X4
     - Notes read fs as a fast nfet. In this kit fs is a slow nfet with a
       fast pfet, and the lvt pfet is faster there than at ff.
     - medium
     - Documents name a corner by its measured devices, and the P-stack
       problem is placed at the fast-pfet hot corners, ff_hot and fs_hot.
     - The diode runs of the review. The project's new row
       ``gbw_spread_slow_pfet`` is named for the slow-pfet corners, ss_cold
       and sf_hot.
   * - X8
     - The plan declared the spread out of reach with a top loss of 1.25
       or more times a peak of 1.04, which is 1.30 and meets the limit.
     - high
     - No ``out_of_reach``. The full core is run at the floor analysis's
       sizings, and a row of the project's own holds the spread at ss_cold
       and sf_hot.
     - ``make sizing`` sweeps o2, o1, c1, c2, floor, pairs and mirror on
       earlier sizings, recorded in the design failures document. Each hot
       corner reached 1.3 on its own (fs_hot 1.24, ff_hot 1.298), never
       both together with the other rows held, until ``make sizing-search``
       met the locked row at every corner (1.293 at fs_hot on point
       hot2.r8c4 and 1.287 at ff_hot on point L3, extracted). Row
       ``gbw_spread_slow_pfet`` in ``signoff/follower.toml`` (1.143 at
       ss_cold and 1.229 at sf_hot extracted).
   * - X10
     - The follow row was thought to need the P stack's room at the range
       ends, but the largest ramp error sits at the P-side hand-over near a
       0.4 V input.
     - high
     - The follow row is judged by its own bench, not by the room above gp.
     - The ``follow`` bench prints the input level of its largest error
       (``error_at_mv``). On F1 it lay at the P-side hand-over (405 mV at
       fs_hot). On the extracted core of point L3 it lies at the 0.1 V end
       at fs_hot (2.43 mV) and ss_cold (0.54 mV), and near 1.44 V at
       ff_hot (1.61 mV).
   * - X11
     - End losses measured against the plateaus were multiplied by the
       peak over each plateau, which counts the output stage twice.
     - medium
     - Each end's loss is also measured against mid-rail.
     - The ``loop`` bench prints ``low_end_loss_mid`` and
       ``high_end_loss_mid`` beside the plateau losses, and the spread over
       0.2 V to VDD-0.2 V (``gbw_spread_inner``), with tests of the
       measurement code.
   * - X12
     - A share-compensation leg restores the class-AB branch current at the
       top but pushes the P summing source and cascode into triode, so the
       spread at fs_hot rises from 1.45 to 1.65 with its strength.
     - medium
     - Not used.
     - The review's sweep of the leg's strength, on an earlier sizing. It
       was not rerun, because the leg is not in the leaves. Raising the
       summing current instead (sweep c2, also on an earlier sizing) shows
       the same trade: the class-AB current at the top rises from 21 to
       33 uA and the spread at fs_hot from 1.45 to 1.83.
   * - Z1
     - The searched core missed the spread at -40 C on the fast-pfet corners
       (1.442 at fs with 1.62 V, 1.343 at ff with 1.98 V, extracted),
       because its pairs had been balanced at 105 C.
     - high
     - The cause was found with the op_table and loop benches: the pairs'
       gm ratio moves only from 1.33 to 1.42 between 105 C and -40 C, while
       the N plateau at fs_hot loses about a fifth of its GBW to the P
       summing stack in triode, which it gets back at -40 C (design failures
       document). The sizing of search lin3 (point L3) balances the pairs
       against both.
     - Row ``gbw_spread_cold`` (fs_hot and ff_hot at -40 C, at most 1.3),
       met: 1.258 and 1.231 on the extracted core. ``make pvt`` runs the loop
       at 30 points of process, supply and temperature on the schematic and
       the extracted core (``runs/pvt.txt``).
   * - Z2
     - Ten mismatch samples at fs_hot gave a spread of 1.285 to 1.405 and a
       GBW of 7.91 to 8.48 MHz (extracted), so most samples failed.
     - high
     - Bias chains of the tail currents at a larger area, and a sizing
       searched with the worst sample as a target (searches lin to lin4).
     - Rows ``gbw_spread_mismatch`` and ``gbw_mismatch`` (every one of 10
       samples at fs_hot). The GBW is met (8.03 MHz at worst). The spread is
       open at 1.324 (3 of 10 samples above 1.3) after the attempts recorded
       in the design failures document.
   * - Z3
     - The source noise row held the source's share to 40.7 uV within 2%,
       which assumes a closed loop flat to 10 MHz, so it failed at 38.8 uV.
     - medium
     - The ``noise`` bench prints the measured share against the source's
       4kTR integrated through the closed loop that the same run measures
       (``source_error_pct``).
     - Row ``noise_source`` (at most 2%), met: 0.011% at tt on the
       extracted core. ``tests/test_noise.py`` checks the figure against a
       single-pole stand-in and against a resistor made warmer or cooler than
       the bench.
   * - Z4
     - The design failures document had grown to 882 lines of sweep
       narrative.
     - low
     - One short note a failure, with its cause and its fix, and the sweep
       records left in ``runs/``.
     - No run covers it. ``doc/failures.rst`` now holds one short note a
       failure, about 330 lines in all.
