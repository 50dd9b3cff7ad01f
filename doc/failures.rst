Design failures
===============

Each failure met while the follower was designed is kept here with its
cause and its fix. Figures come from ngspice runs, at the corner named, of
design copies of the leaf netlists without the estimated wire loads, with a
loop sweep, an operating-point listing and 20 or 30 mismatch samples. Those
scripts were design aids and are not part of the project. The sign-off
figures of the kept circuit are in the datasheet.

GBW collapse at the range ends
------------------------------

At tt the unity-gain frequency fell from 14 MHz at mid-rail to 7 MHz with
the input at VDD-0.1 V, so the spread was 2.5. O1 (20/0.5 at 60 uA) had a
saturation voltage of 0.32 V and sat in triode with the output 0.1 V from
the rail, so the Miller capacitors lost the output stage's gain. The fix
widened O1 to 120/0.5 and O2 to 20/0.5, and lowered the idle current through
the replica ratios, so both stay saturated within 0.1 V of the rails. The
spread at tt became 1.26.

Offset sigma at the limit
-------------------------

Twenty mismatch samples at mid-rail gave a sigma of 4.1 mV. The lvt pfet
pair at 24/1 has a mismatch of about 11 mV um, and the summing sources and
mirror ran at short length with a high gm/Id, so their current mismatch
referred to the input was larger than the pairs'. The pairs went to 16/4
and 48/2, and the summing sources and mirror to 80/4 and 20/4 at a lower
gm/Id. The sigma became 1.2 to 1.9 mV over the three inputs.

Summing sources in triode
-------------------------

The first summing sources (20/2 at 50 uA, mirrored from a 4/2 diode) had an
overdrive of 0.4 V and about 0.2 V across them, so they delivered 35 uA
instead of 50. The sources now carry 40 uA at 80/4 from a 20/4 diode.

Phase margin with R equal to 1/gm
---------------------------------

With R1 and R2 near 1/gm of their output devices (about 2.9 kOhm) the phase
margin at tt was 56 degrees and the gain margin 11.5 dB. Raising both to
4.8 kOhm moves the zero lower in the left half-plane and gives 62 degrees.

Headroom at the fast-pfet corners
---------------------------------

At fs_hot the lvt pfet threshold falls to about 0.08 V at L = 0.5 um
(0.17 V at L = 1 um), against 0.69 V at ss_cold. With the first sizes, O1
needed only 0.19 V of gate drive at fs_hot, which left about 0.2 V for the
summing source and cascode above gp, so both left saturation. The P pair's
drains also sat above its gate plus its threshold at a 0.1 V input. The loop
gain fell to about 44 dB at mid-rail, the GBW to 3.9 MHz at the low end and
the spread to 3.5.

The first attempt widened the summing sources (200/4) and the summing
mirror (50/2) to lower their saturation voltages at equal mismatch, and cut
the drops across them to 0.2 V (sources) and 0.15 V (mirror). The GBW then
holds at least 8.3 MHz at every corner, and the fs_hot spread fell to 1.62.
A longer O1 (240/1) was also simulated and gave no gain at fs_hot while
costing 6 degrees of phase margin at tt, so it was not kept. The spread at
fs_hot, ff_hot and sf_hot and the follow error at fs_hot are still open.
At 105 C the output devices need about 4 UT (0.13 V) to saturate, more than
the 0.1 V left at the range ends, and the P pair at fs_hot is 13% stronger
than the N pair.

The second attempt ran the summing sources in weak inversion (400/4) with
0.13 V across them and doubled the P cascodes, to free headroom above gp.
The fs_hot spread moved only from 1.62 to 1.59 while the phase margin at
ff_hot fell to 54.7 degrees, so it was not kept. The third attempt lowered
the 1:3 mirrors to 1:2.5 and 1:2.75 to flatten the gm peak of the
hand-over. The spread at the hot corners stayed between 1.39 and 1.63,
because the loss at the range ends sets it, so it was not kept either.

Closing the hot corners together
--------------------------------

The revised plan asked for the headroom changes to be made together. Each
attempt below was run on a design copy of the leaf netlists with the loop
and follow benches at all five corners (``signoff sim`` at each corner,
20 mV grid). None was kept, so the circuit of the datasheet is still the
one of the first attempt above.

The missing 4% at tt was looked for first. The tail currents do not move
between inputs of 0.1 V and 0.2 V (9.1 uA steered by the N switch and
27.1 uA from the mirror at both), so the tail that falls into triode sets
the end plateau but not the drop inside it. The GBW falls from 16.3 MHz at
0.2 V to 14.9 MHz at 0.1 V, and from 16.4 MHz at 1.56 V to 13.8 MHz at
1.7 V, because the output device on the near rail leaves saturation. At
1.7 V O1 carries 51.6 uA with gm 602 uS and gds 289 uS (16 uS with the
output at 0.1 V), so the output stage's gain falls to a few and the
Miller capacitors lose part of it. The range
ends, not the hand-over peak, set the spread at every corner.

Attempt 4 made the plan's changes together: summing sources 400/4 at
40 uA, P cascodes 120/0.5, cascp from a replica of the summing source held
just inside triode under a narrow cascode diode (in place of RCP), O1 100/1
with its replica 25/1, the floating P device and its replica at L = 1 um,
C1 and C2 at 24 x 24 um, and tails of 16 uA. The loop gain at mid-rail
rose from 44.8 to 76.9 dB at fs_hot and the follow error there fell from
6.9 to 2.9 mV. But O1 then needs about 0.14 V to saturate at 54 uA at the
top of the range, and the N pair's four-fold current at the top leaves
the floating pair only 9 uA of the 40 uA summing current, so the
class-AB loop raises O1's current where it is least saturated. The GBW at
the top fell to 6.7 MHz at fs_hot and 7.2 MHz at sf_hot (limit 8) and the
spread rose to 1.54 at tt and 1.83 at ff_hot. Not kept.

Attempt 5 widened O1 to 160/1 (replica 40/1) to saturate it at the top.
The top GBW at fs_hot only moved to 7.0 MHz and the mid-rail loop gain
there fell back to 68.8 dB, because |Vgs(O1)| at idle fell to 0.25 V. Not
kept.

Attempt 6 went back to the first O1 (120/0.5) and kept the summing stack,
the replica bias, the larger capacitors and tails. The fs_hot loop gain at
mid-rail was 53 dB and the spread 1.66. Without the larger capacitors and
tails, the same summing stack gave the first circuit's figures within 2%
(fs_hot spread 1.60, ff_hot 1.57) with 4 degrees less phase margin. Not
kept.

Attempt 7 took attempt 4 with tails of 12 uA, capacitors of 20 x 20 um and
summing sources at 50 uA, to keep the floating pair's current at the top.
The spread improved (1.30 at tt, 1.42 at fs_hot), but the phase margin
fell to 42 degrees at ff_hot, because O1 at L = 1 um doubles the gate
capacitance at gp, as the plan foresaw. With the summing sources at 60 uA
instead, the GBW fell below 8 MHz at sf_hot and fs_hot. Not kept.

R1 and R2 were also swept on the first circuit (2.9, 4.8 and 6.7 kOhm).
The gain margin peaks near 4.8 kOhm (10.2 dB at ff_hot, against 9.3 and
9.8 dB), so the value stays.

The spread at the hot corners and the follow error at fs_hot therefore stay
in ``signoff/pending`` with the first circuit's figures. Closing them needs
an output stage whose current does not rise at the range ends while O1
keeps at least 0.3 V of gate drive at fs_hot. A floating pair whose
current does not depend on the input pairs' share is the next step, and
is not yet designed.
