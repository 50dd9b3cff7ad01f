Design failures
===============

Each failure met while the follower was designed is kept here with its
cause and its fix. The earlier figures come from ngspice runs, at the
corner named, of design copies of the leaf netlists without the estimated
wire loads, with a loop sweep, an operating-point listing and 20 or 30
mismatch samples. Those scripts were design aids and are not part of the
project. From the centring onwards every point is a ``make sizing`` run,
kept as a line in ``runs/sizing.txt``. The sign-off figures of the kept
circuit are in the datasheet.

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
there fell back to 68.8 dB, because the gate-source voltage of O1 at idle
fell to 0.25 V. Not kept.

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

Margins lost to extraction
--------------------------

The first drawn core (summing sources 200/4, C1 and C2 at 20 x 20 um)
failed two locked rows on its extracted netlist in one ``signoff run
signoff/follower.toml``. The GBW at fs_hot was 7.90 MHz at a 0.1 V input
against 8 MHz allowed (8.33 MHz on the schematic), and the gain margin at
ff_hot was 9.91 dB at 1.68 V against 10 dB (10.2 dB on the schematic). The
extracted netlist put 101 fF of wiring on each fold node dn1 and dn2, 57 fF
on dp1 and dp2, and 38 fF and 46 fF from gp and gn to the far plates of C1
and C2, in parallel with them. The attempts below changed the extracted
netlist itself (device sizes or parasitics, the wiring kept) and ran the
loop bench at the corners named, outside the sign-off.

Attempt 1 set R1 and R2 to 3.8 and 5.8 kOhm. The gain margin at ff_hot
fell to 9.68 and 9.81 dB, so the present 4.8 kOhm stays at the peak, as on
the schematic.

Attempt 2 enlarged C1 and C2 by 10%. The gain margin at ff_hot rose to
10.72 dB, but the GBW at fs_hot fell to 7.29 MHz. Not kept.

Attempt 3 widened the output devices at the same idle current, their
replicas scaled with them. O2 at 1.5 times its width gave 8.11 MHz at
fs_hot and 9.99 dB at ff_hot, O2 at twice and O1 at 1.25 times gave
8.16 MHz and 10.08 dB but 9.70 dB at ss_cold. With O2 wider, gn settles at
another level, and the low first-stage gain at fs_hot turns that into
offset: the follow error there rose from 6.50 to 9.76 mV. The idle current
at 1.5 times raised the gain margin by 0.26 dB and lowered the GBW at fs_hot
to 7.51 MHz; at 0.75 times the gain margin fell to 9.70 dB. Not kept.

To find the lever, groups of parasitic capacitors were left out of the
extracted netlist. Without those of dn1, dn2, dp1 and dp2 the gain margin
rose by 0.74 dB at ff_hot, 0.93 dB at tt and 0.95 dB at ss_cold. Without the
capacitance in parallel with C1 and C2 the GBW at fs_hot rose to 8.23 MHz
and the gain margin at ff_hot fell to 9.38 dB. A floorplan with the summing
sources moved next to the N pair left dn1 at about 102 fF, because most of it lies
inside the interdigitated sources: 29 fF to vdd, 22 fF to dn2 and 21 fF to
srcp.

Attempt 4, kept, drew the summing sources at 100/2 and their reference at
25/2, the same W/L with half the gate length and area. The fold nodes came
to 82 fF of wiring with half the junction area, and the gain margin rose
to 10.43 dB at ff_hot and 10.78 dB at tt, with the GBW at fs_hot at
7.96 MHz. On this netlist, tails 4% and 6% stronger lowered the GBW at
fs_hot to 7.86 and 7.83 MHz, since the summing stage loses headroom, so the
tails stay. C1 and C2 were then trimmed to 19.7 x 19.7 um, which gives back
the capacitance that the drawn plates add. In ``signoff run
signoff/follower.toml`` on the extracted core the GBW at fs_hot is
8.17 MHz, the gain margin at ff_hot 10.17 dB and the phase margin
59.7 degrees at ss_cold, and the follow error at fs_hot fell to 6.07 mV. The
offset rows (sigma of 30 samples at tt) rose from 2.57, 2.15 and 1.49 mV to
3.00, 2.67 and 2.24 mV, against 4 mV allowed, because the shorter sources
match less well. Both margins are thin. The next step is the summing stage
of the headroom section above, which also lifts the first-stage gain.

Error-budget model of the step
------------------------------

The model bench (``signoff sim signoff/follower.toml model``) compares the
model's settling time for the 0.3 V to 1.3 V step with the transistor step
on the extracted core; the locked row allows 15% at every corner.

Attempt 1 took the loop as a pole pair fitted to the unity-gain frequency
and phase margin at 1.3 V, integrated the slew current against the output
level, and added the current that the input step draws off the tail nodes
(the ``charge`` block, held output) to the integrator's rate throughout.
The error was 8.6% at tt, 4.2% at ss_cold, 9.6% at ff_hot, 0.5% at fs_hot
and 27.9% at sf_hot. The held pairs' current decays for about 100 ns after
the step as the tails settle, and adding that to the rate after slewing
has ended held the model's output about 1 mV above the input until
130 ns. In the closed loop the pair is balanced by then, and the tail
current flows in both halves.

Attempt 2 added the tail charge to the rising slew limit only, so it acts
while the pair is steered and not once the loop is linear. The error
became 2.1% at tt, 0.5% at ss_cold, -11.9% at sf_hot, -18.2% at fs_hot and
23.2% at ff_hot. The pole pair was the cause: at fs_hot the loop at 1.3 V
has a doublet near 0.4 MHz (phase -82 deg at a thirtieth of the crossing,
where a pole pair gives -90.5 deg), and the transistor step ends with a
tail of 14 ns and a last millivolt that the pole pair, with its closed-loop
poles near 7 ns, does not have. At ff_hot the pole pair overshot by 12 mV
where the transistors overshoot by 7.5 mV about their final value, which
the finite gain there puts 2.2 mV below 1.3 V.

Attempt 3, kept, reads the Miller integrator from the loop gain at a
tenth of the crossing and fits the rest of the measured loop gain at
1.3 V, up to twice the crossing, with four zeros and five poles
(Sanathanan-Koerner iterations, any right-half-plane pole reflected). The
slew limit acts on the integrator and the fitted stage follows it, so the
doublet and the finite gain are in the model. Recomputed on the block
results of ``signoff sim signoff/follower.toml model -j 5 --out
build/model_sim``, the run of attempts 1 and 2, the error is -11.6% at tt, -6.7% at ss_cold, 10.5% at ff_hot, -0.3% at sf_hot
and -8.3% at fs_hot. The model still misses the first 10 ns after the
step, where the transistors rise by 0.25 V and the model by 0.12 V, so it
is low at tt and ss_cold. The sign-off figures are in the datasheet.

The first model bench held two open-loop copies of the core in the same
deck as the closed loop that set their gates, and swept the transfer and
the slew currents in 10 mV steps. Under the sign-off's ngspice settings
(HSPICE compatibility) every point of those sweeps needed gmin stepping,
and the deck ran for more than 13 minutes at fs_hot, against 35 s with
ngspice's own settings. The closed loop now runs in its own deck, which
writes the gate voltages for the slew deck, and the slew currents are
swept in 50 mV steps. The bench takes about 2 minutes at fs_hot.

Holding the range ends at 105 C
-------------------------------

The spread at the hot corners and the ramp error at fs_hot were taken up
again in the order of the headroom plan: room for the P stack, a steady
idle current, the pairs balanced at 105 C, share compensation, and then
compensation. Each lever was added to the one before it and kept only if
it helped. Every attempt below ran on a design copy of the leaf netlists
to which the net capacitances of the extracted core were added as wire
loads, through ``signoff sim`` on a design configuration outside the
project (loop bench at every corner, follow bench at fs_hot, op_table
bench where currents are given). On the kept circuit this copy gives a
spread of 1.28 at tt and 1.63 at fs_hot (1.28 and 1.64 extracted), 8.22 MHz
at fs_hot (8.17), a ramp error of 6.44 mV at fs_hot (6.07) and a gain
margin of 10.64 dB at ff_hot (10.17), so it reads the gain margin about
0.5 dB high.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 8 8 8 8 8 8

   * - Attempt
     - Change
     - Spread tt
     - Spread, worst hot
     - GBW min (MHz)
     - PM min (deg)
     - GM min (dB)
     - Gain at 1 kHz, fs_hot (dB)
     - Ramp error, fs_hot (mV)
   * - kept
     - the drawn circuit
     - 1.28
     - 1.63 fs_hot
     - 8.22 fs_hot
     - 61.6 ss_cold
     - 10.64 ff_hot
     - 22.6
     - 6.44
   * - 8
     - summing sources 200/2, cascp from a replica of a summing source
       under a narrow cascode diode in place of RCP, P cascodes 120/0.5,
       O1 60/1 with its replica at L = 1 um
     - 1.46
     - 1.77 ff_hot
     - 8.03 fs_hot
     - 52.2 ss_cold
     - 8.32 ff_hot
     - 55.0
     - 1.39
   * - 9
     - 8, with the floating devices and their replicas at L = 1 um,
       O1 100/1, O2 40/0.5 and both halves of each floating pair carrying
       a comparable share
     - 1.64
     - 2.09 ff_hot
     - 7.04 fs_hot
     - 52.7 ff_hot
     - 8.41 ss_cold
     - 47.2
     - 6.55
   * - 10
     - 9, with the N pair at 20/4 to balance the plateaus at 105 C
     - 1.60
     - 2.01 ff_hot
     - 7.74 fs_hot
     - 49.1 ff_hot
     - 7.61 ff_hot
     - 47.2
     - 6.55
   * - 11
     - 10, with a share compensation leg: a third 1:3 output of the N
       steering mirror and a pfet mirror that feeds 2.25 times the
       steered current into each of dn1 and dn2
     - 1.40
     - 1.68 ff_hot
     - 8.19 fs_hot
     - 48.3 ff_hot
     - 9.05 ff_hot
     - 47.1
     - 8.18
   * - 12
     - 11, with the idle current 1.5 times higher, the floating devices
       back at L = 0.5 um, O1 48/0.5 and C1 and C2 at 20.2 x 20.2 um
     - 1.46
     - 1.71 ff_hot
     - 8.23 fs_hot
     - 57.0 ff_hot
     - 10.91 ff_hot
     - 42.3
     - 7.43
   * - 13
     - the drawn circuit with only the floating devices and their
       replicas at L = 1 um (16/1 P, 8/1 N)
     - 1.26
     - 1.67 fs_hot
     - 7.62 fs_hot
     - 58.7 ff_hot
     - 9.96 ss_cold
     - 19.6
     - not run

Attempt 8 made room for the P stack. The ramp error at fs_hot fell from
6.44 to 1.39 mV and the smallest loop gain there rose from 22.6 to 55 dB,
as the plan expected. O1 at L = 1 um then needs about 0.13 V to saturate
at the top of the range, so the GBW there fell at every corner (13.5 to
11.7 MHz at tt), and its gate capacitance and lower gm/Id lowered the
second pole, which cost 9 degrees of phase margin at ss_cold and 2.3 dB of
gain margin at ff_hot. O1 at 80/1, 120/1 and 160/1 gave the same trade,
and the cascode diode of the cascp replica was set at 3/0.5 from a sweep
of 1 to 4 um. It leaves the summing sources 39 to 99 mV in saturation
over the corners and inputs, and the cascodes between 5 mV in triode
(MCP1 at fs_hot, 0.1 V input) and 570 mV of margin.

Attempt 9 held the output idle current at mid-rail within a factor of
1.86 over the corners (46.2, 33.2, 61.7, 43.8 and 51.8 uA at tt, ss_cold,
ff_hot, sf_hot and fs_hot), against 3.9 on the drawn circuit. Over the
input range at tt it ran from 34.9 to 68.0 uA, because the N pair takes
its four-fold current from the P summing sources, and O1 at 68 uA sat
97 mV in triode at the top. The higher idle current gave back 4.6 degrees
of phase margin at tt, but the ramp error at fs_hot rose to 6.55 mV (3.53 mV
with the floating devices at L = 1 um alone), with MCP1 70 mV in triode at
the low end.

Attempt 10 balanced the plateaus at 105 C (the mean of sf_hot and fs_hot
is 12.13 MHz for the P pair and 12.43 MHz for the N pair, against 12.22
and 11.43 before). The stronger N pair raised the hand-over peaks as well,
and with the same second pole the phase and gain margins fell further.

Attempt 11 held the class-AB branch current at the top of the range. The
current of O1 there fell from 68 to 37 uA at tt, the spread at tt from
1.60 to 1.40, and the gain margin rose by 1.4 to 3.7 dB. But O1 was still
45 mV in triode at the top at tt, and 93 mV at fs_hot. The lower output
current near the top also lowers the second pole there, so the N plateau
fell by 4 to 11% (the same leg on the floating pair of attempt 9, before
its idle current was raised, lowered it by 6% at tt), and the ramp error
rose to 8.2 mV. A stronger leg (3 times the steered
current into each fold node) moved the spread at tt only to 1.38.

Attempt 12 set the compensation. Larger capacitors (21 x 21 um) bought
the phase margin back (59 degrees at ff_hot) at a GBW of 7.33 MHz at
fs_hot. Floating devices at L = 0.5 um gave 2 to 3 degrees more than at
L = 1 um, and 5 degrees more at their drawn lengths of 0.35 and 0.5 um. R1 and R2 at 6 kOhm raised the phase margin by 3 to 4 degrees
but lowered the gain margin below 10 dB at tt, and 3.6 kOhm lowered both,
so 4.8 kOhm stays. Of the combinations tried, attempt 12 is the best: it
holds the gain and phase margins of the locked rows, but its GBW at fs_hot
has no more room than the drawn circuit's, its spread is worse at tt and
ff_hot, and its ramp error at fs_hot is 7.4 mV, with 42 dB of loop gain
at the low end, where MCP1 is 70 mV in triode.

Lighter forms of these levers were tried on the drawn circuit alone.
O1 at L = 0.65, 0.75 and 1 um (same width) gave ramp errors at fs_hot of
7.86, 7.44 and 5.85 mV with gain margins at ff_hot of 10.0, 9.7 and
9.1 dB. O1 at 120/0.75 with the summing stack of attempt 8 gave 4.39 mV,
a spread of 1.54 at fs_hot and 8.70 MHz, but 8.75 dB of gain margin at
ff_hot and 1.33 at tt. The summing sources at 200/2 and the P cascodes at
120/0.5 each cost 0.4 to 0.7 dB of gain margin at ff_hot, where the worst
point is the N pair's hand-over peak near 1.6 V. The cascp replica alone
gave the drawn circuit's figures within 1%, and it does not mend the
crossing at ss_cold with res and cap low (46.8 against 45.7 degrees), whose
loss comes from the smaller capacitors and nulling resistors. Attempt 13
brought the idle current within a factor of 2.5 and the spread at ff_hot
from 1.59 to 1.53, but the GBW at fs_hot fell to 7.62 MHz and the gain
margin at ss_cold to 9.96 dB.

No attempt holds the GBW, the phase margin and the gain margin of the
locked rows together with a ramp error below 5 mV at fs_hot, so the drawn
circuit is kept. The room for the P stack at fs_hot needs a dense O1, and
a dense O1 neither saturates at the top of the range nor keeps the second
pole where the compensation needs it. The spread row and the ramp row stay
in ``signoff/pending``.

Where the spread stands at 105 C
--------------------------------

The loop bench prints the GBW at both range ends, on the single-pair
plateaus 0.1 V inside them and at the peak. The spread is the peak over the
smallest GBW. Where that lies at a range end, it is the peak over the
plateau next to that end times that end's own loss. The table is from
``signoff run signoff/follower.toml`` on the extracted core, and the
output devices' state from ``make op-table`` on the schematic (drain
current and saturation margin with 0.1 V across the device).

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 17 17

   * - Corner
     - Peak over P plateau (0.2 V)
     - Low-end loss
     - Peak over N plateau (VDD-0.2 V)
     - Top loss
     - Spread
     - O2 at a 0.1 V input
     - O1 at a VDD-0.1 V input
   * - ff_hot
     - 1.10
     - 1.44
     - 1.20
     - 1.31
     - 1.58, low end
     - 85.8 uA, -80 mV
     - 85.7 uA, -98 mV
   * - sf_hot
     - 1.07
     - 1.14
     - 1.17
     - 1.20
     - 1.40, top
     - 32.7 uA, -17 mV
     - 45.0 uA, -29 mV
   * - fs_hot
     - 1.07
     - 1.53
     - 1.20
     - 1.33
     - 1.64, low end
     - 73.8 uA, -70 mV
     - 71.1 uA, -91 mV

At each end the output device on the far rail is saturated with more
than 1.3 V of margin, so only the near device is given. Each factor has a
limit of its own:

- The peak over each plateau is the 1:3 hand-over's own peak, about 1.07
  at the P side and up to 1.20 at the N side, where the N plateau sits
  below the P plateau. A spread of 1.3 at fs_hot needs the peak over the N
  plateau at 1.11 to 1.17 before any end loss, which needs the pairs
  balanced at 105 C (attempt 10 did that on the schematic, at the cost of
  the margins).
- The low-end loss follows O2, which carries the idle current with 0.1 V
  across it. At 105 C the device needs about 4 UT (0.13 V) to saturate,
  and it is 70 to 80 mV in triode at fs_hot and ff_hot. At sf_hot, where
  it is 17 mV in triode at 32.7 uA, the loss is 1.14. A lower idle current
  at fs_hot does not mend it alone: in attempt 13 (54 uA at mid-rail) O2
  was still 51 mV in triode there, and the P summing source and cascodes
  above gp fell further into triode (78 and 215 mV).
- The top loss follows O1. With \|Vgs(O1)\| at idle of at least 0.3 V, which
  the P stack needs at fs_hot, and \|Vth\| of 0.17 V at L = 1 um, O1 sits at
  pinch-off with 0.1 V across it and the loss is at least 1.11 to 1.17. At
  1.33 the drawn O1 is 91 mV in triode at fs_hot.

These limits put the spread at fs_hot at no less than about 1.11 x 1.11
= 1.23 at the top and 1.07 x 1.14 = 1.22 at the low end, so 1.3 is not
ruled out by them. Reaching it needs the room for the P stack, a balanced
N plateau and an O2 near saturation at once, and every attempt above that
moved one of them lost the GBW, phase margin or gain margin of the locked
rows. The best spread reached at fs_hot is 1.54 (O1 120/0.75, with a gain
margin of 8.75 dB at ff_hot), and the drawn circuit's is 1.64.

Centring from the sweeps
------------------------

``make sizing`` (``tools/sizing.py``, with its points in
``tools/sizing.toml``) writes each size set into a copy of the leaves, runs
the loop bench at the five corners and at ss_cold with res and cap low, the
follow and op_table benches at every corner, and appends one line a point
to ``runs/sizing.txt``, misses and failed runs included. Points can add
the offset bench (``--offset-samples``) or the benches of every row
(``--every-row``). Before the local searches below, the record held 285
lines from 24 sweeps, all on the schematic. Each line names the leaves it
was written over by a digest, which changed each time a point was written
into the leaves.

.. list-table::
   :header-rows: 1
   :widths: 12 8 50

   * - Sweep
     - Points
     - What it varied
   * - F1, leaves
     - 8
     - the review's centring point over the drawn leaves, and the leaves
       after each point was written in (every row at two of them)
   * - o2, o1, c1, c2
     - 73
     - O2 at L = 0.15 um, O1 width, length and replica ratio, the summing
       current and the floating P length (the output stage first)
   * - centre
     - 18
     - C1 and C2, R1 and R2 and the O1 replica around F1
   * - floor
     - 25
     - the floor analysis's sizings, below
   * - offset, centre2, centre3
     - 29
     - summing sources, summing mirror and pairs for offset, with R1, R2,
       C1 and C2 (100 mismatch samples each)
   * - o2l, o2w, o2draw
     - 24
     - O2 at L = 0.25 to 0.5 um and 40 to 120 um wide
   * - float, wide, final
     - 69
     - the floating class-AB pair and its copies at up to three and four
       times, with the summing sources, O2's length and the Miller network
   * - top, top2, pairs, mirror, miller, cascode, idle
     - 39
     - summing current, P cascode bias, pair widths, steering mirror ratio,
       the Miller capacitors, P cascode widths, a wider floating N half, a
       wider O1 and longer floating P devices on the last point

F1 was confirmed first. Written over the drawn leaves it gives the plan's
figures within 1% (GBW 9.10 MHz at fs_hot, spread 1.218 at tt, 1.446 at
fs_hot), except the ramp error at fs_hot, which reads 3.14 mV against
3.52. R1 and R2 at L = 18 um (centre.11) then lifted the ss_cold crossing
with res and cap low from 56.1 to 57.8 deg, because F1 on the extracted
core gave 54.4 deg and 9.90 dB there.

That point (F2) was drawn, and ``signoff run signoff/follower.toml`` on
its extracted core failed the locked offset rows: 4.38, 4.41 and 3.64 mV
(30 samples) at 0.2 V, mid-rail and VDD-0.2 V. Over 200 samples the same
core gives 3.41, 3.18 and 2.61 mV, so its 30 fixed seeds read high, but
the sigma itself had grown from the drawn core's 2.64 mV with the summing
sources at L = 1 um. The offset sweep found the cause. The summing sources'
share falls with their length and not with their width (100/1.5 and
150/1.5 um give 2.72 and 2.75 mV at 0.2 V, 100/2 and 200/2 um give 2.55
and 2.60), while the summing mirror at L = 2 um and a wider N pair change
it by less than 0.2 mV and cost margin. The sources went to 200/2 um, the
width holding their saturation voltage.

The longer sources cost GBW and the crossing, which the output stage gave
back. O2 at L = 0.25 um (o2l) is within 10 mV of saturation with 0.1 V
across it at ff_hot and fs_hot, against 41 to 51 mV in triode at
L = 0.5 um, and lowers the low-end loss from 1.33 to 1.39 to 1.16 to 1.22.
Unlike L = 0.15 um it keeps the output stage's gain, so the ramp error
falls as well. The floating class-AB pair and its copies at three (P) and
four (N) times their width (float) raise the GBW at fs_hot from 9.8 to
10.1 MHz and lower the ramp error, because the pair's gm carries the
signal from one output gate to the other at the range ends. C1 and C2 at
22.7 um and R1 and R2 at L = 20 um then spend that GBW on the crossing.
The kept point (miller.1) on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 10 10 12

   * - Corner
     - GBW min (MHz)
     - Spread
     - PM (deg)
     - GM (dB)
     - Follow (mV)
     - Idle O1 (uA)
   * - tt
     - 12.97
     - 1.234
     - 79.3
     - 12.48
     - 0.57
     - 53
   * - ss_cold
     - 12.75
     - 1.237
     - 77.8
     - 12.39
     - 0.50
     - 25
   * - ff_hot
     - 11.72
     - 1.345
     - 76.6
     - 12.54
     - 1.19
     - 124
   * - sf_hot
     - 9.74
     - 1.264
     - 82.9
     - 13.33
     - 0.75
     - 45
   * - fs_hot
     - 8.86
     - 1.329
     - 87.2
     - 11.78
     - 1.81
     - 106
   * - ss_cold, res and cap low
     - 14.90
     - 1.204
     - 62.8
     - 11.49
     -
     -

It meets every centring target on the schematic: GBW at least 8.8 MHz,
phase margin at least 58 deg, gain margin at least 11 dB, ramp error at
most 4 mV, spread at most 1.25 at tt and ss_cold and 1.3 at sf_hot, and
the crossing at 55 deg and 10 dB. With every row (``make sizing
SIZING_FLAGS=--every-row POINTS=leaves``) it has offset sigmas of 2.72,
2.22 and 1.65 mV (30 samples), an overlap of 85 mV at ss_cold, 244 uA at
tt, a settling time of 166 ns at fs_hot and supply rejection at 10 kHz of
53.0 dB at fs_hot. Its largest ramp error falls at the 0.1 V end at
fs_hot and near 1.39 V at ff_hot. The GBW at fs_hot meets its target by
0.6%, which is where the Miller capacitors stop.

Model ringing after the step at ff_hot
--------------------------------------

On the centred extracted core the model's settling time at ff_hot was
178.8 ns against the transistors' 109.0 ns (64%, against 15 allowed). The
fit of the loop gain at 1.3 V had placed a lightly damped pole pair at
-1.8 +/- 36.1j MHz with a zero pair 1.7% from it, above the fit band (twice
the 12.5 MHz crossing), where no data hold it. The pair rang for about
100 ns at the 1 mV level after the step. The fit now drops a pole above
its band together with a zero within 5% of it, and fits the numerator
again, so the model is 0.4% off at ff_hot and at most 3.4% at every
corner. An in-band pair, or one farther apart, is kept (tests of
``drop_doublets``).

Gate contacts of short fingers
------------------------------

O2 and its replica at L = 0.25 um gave 28 Magic DRC errors and a short
from out to vss. Below L = 0.26 um and with more than one finger the kit's
generator alternates the gate contacts between top and bottom whatever it
is asked, and the script led every gate up, so the bottom contacts' metal
touched the source and drain columns. The script now asks for every
contact on top (``min_allc 0``) with the fingers spaced for a row of
contacts (``min_effl``), and stops if a gate contact lies below the
diffusion. The generator also shrinks a capacitor side above 30 um without
a word, which the doubled Miller capacitor fault (32.1 um) met. The script
lifts that limit and checks the drawn plate.

Source resistor noise below its window
--------------------------------------

The noise bench reads the 10 kOhm source resistor's share of the output
noise from 1 kHz to 10 MHz, and the project's row holds it to 39.9 to
41.5 uV against 40.7 uV of 4kTR. The drawn core of the earlier revision
gave 40.8 uV with a phase margin of 63 deg at tt, so the row was met
there. The centred core gives 38.5 uV (extracted and schematic alike),
because its closed loop is 0.4 dB down at 5 MHz and 1.4 dB down at 10 MHz
with 78 deg of phase margin, so less of the resistor's noise reaches the
output near the top of the band.

The bench now also prints ``source_loop_uv``, the resistor's 4kTR at the
bench temperature integrated through the closed loop of the same run. In
``signoff sim signoff/follower.toml noise --corner tt --schematic`` it reads
38.491 uV against 38.486 uV measured, so the bench separates the source
correctly and the shortfall is the loop's own response. The window was
set for a closed loop that stays near unity up to 10 MHz, which needs
either peaking or a closed-loop bandwidth of about 28 MHz. The centring
asks for at least 58 deg and 11 dB at every corner, and the gain margin is
the tightest of its figures, so neither is a reason to move the
compensation. The row stays open in ``signoff/pending`` with its figure,
and its limit is unchanged. The follower's own noise row is met (159 uV
against 200).

The spread at the fast-pfet hot corners on the full core
--------------------------------------------------------

The floor analysis of the review put the spread at ff_hot and fs_hot at
1.24 to 1.37 with a perfectly flat input stage, in a reduced loop of the
output devices alone. The floor sweep ran its best sizings on the full
core: O2 at 40 and 80/0.15, O1 at 120/0.5, 120/0.75 and 240/0.75 with its
replica at 1:1.5 and 1:2.5, the floating P devices and their replica at
L = 0.5 um, and the summing reference at 23.25 and 18.6 um, which holds the
class-AB current at the top at 21 or 27 uA. The idle current at fs_hot
came to 31 to 65 uA, against 106 uA on the kept point. The lowest spreads
at the hot corners over the whole record are:

.. list-table::
   :header-rows: 1
   :widths: 12 9 9 9 9 9 32

   * - Point
     - ff_hot
     - fs_hot
     - sf_hot
     - Follow, worst (mV)
     - PM min (deg)
     - What else it misses
   * - floor.10
     - 1.474
     - 1.236
     - 1.292
     - 30.6, fs_hot
     - 44.8
     - GM 9.90 dB, GBW 8.01 MHz, crossing 35.5 deg, spread 1.295 at tt
   * - pairs.9
     - 1.298
     - 1.334
     - 1.263
     - 1.49, fs_hot
     - 65.4
     - GM 9.84 dB, crossing 51.7 deg and 8.27 dB, spread 1.331 at tt and
       1.401 at ss_cold
   * - pairs.5
     - 1.320
     - 1.325
     - 1.241
     - 1.58, fs_hot
     - 70.2
     - crossing 55.8 deg and 9.41 dB, spread 1.278 at tt and 1.327 at
       ss_cold
   * - kept, miller.1
     - 1.345
     - 1.329
     - 1.264
     - 1.81, fs_hot
     - 76.6
     - nothing but the locked spread row

Each end's loss can be brought down on its own, but the levers fight:

- The low end follows O2 at a 0.1 V input. O2 at L = 0.25 um brings the
  low-end loss to 1.17 to 1.25, and shorter O2 does not lower it further
  but costs the output stage's gain (at L = 0.15 um the ramp error reaches
  4.6 to 7.7 mV at fs_hot, and up to 45 mV with a low idle current).
- The top end follows the class-AB current left at the top after the N
  pair takes its four tails from the summing sources. Raising the summing
  current from 43 to 55 and 65 uA holds it at 27 and 33 uA and lowers the
  top loss from 1.28 to 1.18 to 1.25, but the P summing source and
  cascode go 50 to 70 and 150 to 160 mV into triode at fs_hot, so the N
  plateau drops and the peak over it rises from 1.09 to 1.27 to 1.63
  (sweeps c2 and top). This is the first-stage loading that the reduced
  loop leaves out: with the P stack in triode, part of the N pair's signal
  current is lost in the summing source. O1's width does not move the top
  loss at a given idle current (1.27 to 1.30 from 180 to 400 um).
- A low idle current at fs_hot (31 to 45 uA) brings fs_hot to 1.24 to
  1.31, because both output devices then saturate nearer the rails. The
  same sizing gives ff_hot 1.47 to 1.53, where the top loss rises to 1.37
  to 1.41 with O1 at L = 0.75 um, and it takes the P stack's room, so the
  ramp error peaks at the N-side hand-over (1.10 to 1.15 V) at 19 to
  37 mV, and the phase margin at ss_cold and the crossing collapse.
- Wider pairs (pairs.5, pairs.9) lower both hot corners to 1.30 to 1.33,
  because the pairs move towards weak inversion, where the four tails of
  the range ends give more than twice the gm of mid-rail. The same shift
  deepens the dip at mid-rail at tt and ss_cold (1.28 to 1.40), and the
  larger gm at the fixed 2 pF load takes the gain margin below 10 dB at
  the crossing. A steering mirror above 1:3 lifts the hand-over peak with
  the plateaus and gains nothing (mirror). Wider P cascodes take the P
  stack 15 to 50 mV nearer saturation at fs_hot, but their capacitance
  raises the peak over the P plateau, so the spread at fs_hot rises to 1.35
  to 1.40 (cascode). Longer floating P devices on the kept point lower
  the idle current at fs_hot from 106 to 61 to 75 uA and both end losses
  to 1.12 to 1.24, but the P stack goes further into triode, so the peak
  over the N plateau rises to 1.14 to 1.26 and the GBW at fs_hot falls
  below 8.2 MHz (idle).

Measured against mid-rail (X11), the kept point loses 1.10 and 1.14 at
the two ends at ff_hot and 1.10 at each end at fs_hot, and its spread over
0.2 V to VDD-0.2 V is 1.19 and 1.20, so the last 100 mV at each rail cost
it 1.14 and 1.10 at those corners (schematic).

Whether the floor exceeds 1.3: with a flat input stage it does not, and
on the full core each hot corner reached 1.3 on its own in these sweeps
(fs_hot 1.24 at floor.10, ff_hot 1.298 at pairs.9). None of them held both
fast-pfet hot corners at 1.3 with the other rows, which each moved one or
two sizes at a time. The local search below moves many sizes together and
does reach 1.3 at every corner.

Local search for the spread at every corner
-------------------------------------------

``make sizing-search`` (``tools/sizing_search.py``, with its searches in
``tools/sizing_search.toml``) starts from a point of ``tools/sizing.toml``
and scales groups of instances by factors within set bounds. Each round
writes six children of the best point so far, each moving three of the
factors by a log-normal step, and runs them as ``make sizing`` points. A
child is kept when it lowers the cost, which is the largest relative miss
over a list of targets, so a point with margin on every target has a
negative cost. The step narrows by a set factor after a round that finds
nothing better. Every point is a line of ``runs/sizing.txt``. The targets
were the spread at 1.28 at every corner (about 0.02 below the row, for
extraction), the GBW at 8.8 MHz, the phase margin at 58 deg, the gain
margin at 11 dB and the ramp error at 4 mV at the five corners, and the
crossing at ss_cold with res and cap low at 55 deg and 10.3 dB.

.. list-table::
   :header-rows: 1
   :widths: 9 9 40 42

   * - Search
     - Points
     - Knobs and start
     - Best point (schematic)
   * - hot
     - 115
     - the 16 widths, lengths and passives of the section above, from the
       kept point, seed 1; stopped after round 19 with its step below 0.03
     - hot.r13c3: spread 1.244 tt, 1.260 ss_cold, 1.292 ff_hot, 1.220
       sf_hot, 1.294 fs_hot; crossing 55.9 deg and 10.38 dB
   * - hot2
     - 61
     - the pair lengths and both tails added, from hot.r13c3 (point S13),
       seed 2; stopped after round 10
     - hot2.r8c4: spread 1.257, 1.278, 1.278, 1.208 and 1.277; GBW
       8.86 MHz at fs_hot; crossing 55.4 deg and 10.40 dB
   * - hot3
     - 85
     - the crossing targets raised to 58 deg and 11.1 dB, which extraction
       took from the kept point, from hot2.r8c4 (point S2), seed 3; stopped
       after round 14
     - hot3.r3c5: crossing 58.4 deg and 10.95 dB, with the spread at
       1.296 at ss_cold and 1.289 at fs_hot
   * - hot4
     - 75
     - from the drawn sizing, with the N cascodes and RCN added and the
       crossing targets at 57.5 deg and 11 dB, seed 4; stopped in round
       13, whose first two points were cut off while their netlists were
       written and are recorded as failed
     - hot4.r8c1: crossing 56.9 deg and 11.34 dB, with the spread at
       1.326 at ff_hot and 1.318 at fs_hot and the GBW at 8.49 MHz

The first rounds of hot narrowed the floating N pair (16 to 12.7 um, later
10.1 um) and widened the summing mirror (94 to 135, later 144 um). That
lowered the spread at every corner together and took the crossing's phase
margin from 62.8 to 59.6 deg. The later moves traded the crossing against
the hot corners: a wider N pair, wider P cascodes, a longer O2 (0.27 um),
a wider O1 and a shorter RCP each lowered ff_hot or fs_hot by 0.006 to
0.025 and cost the crossing 0.1 to 1.8 deg. In hot2 the N pair at L = 2.83 um brought ff_hot and
fs_hot to 1.279 and raised tt and ss_cold to 1.257 and 1.279, so the four
corners now stand within 0.002 of each other. hot3 shows the trade from the
other side, and hot4 repeats it from the drawn sizing. No point held the
crossing at 57.5 deg with the spread at 1.28.

hot2.r8c4, with its finger widths on the 0.01 um grid, is the design. The
layout script drew it at 111.6 x 115.0 um (12,837 um2) with no DRC error and
an LVS match. ``signoff run signoff/follower.toml`` on its extracted core
meets every locked row, and the spread is 1.263 at tt, 1.276 at ss_cold,
1.288 at ff_hot, 1.212 at sf_hot and 1.293 at fs_hot. The cost of the move
is the crossing at ss_cold with res and cap low, which ``make crossings``
now gives 52.7 deg and 9.48 dB against 59.8 deg and 10.42 dB on the kept
point, so it stands in ``signoff/pending``. The crossing at ff_hot with
res and cap high reads 1.400 against 1.414, and the one at low supply
meets the spread (1.248 against 1.302).

The move also costs DC accuracy at fs_hot, where the P summing source goes
from 6 to 25 mV into triode at mid-rail on the schematic. In ``make
model-report`` the systematic offset there rises from 0.93 to 2.28 mV and
the gain error at 1.3 V from 2.98 to 4.97 mV, and the smallest loop gain
at 1 kHz falls from 36.1 to 34.8 dB. The ramp error row reads 3.43 mV at
fs_hot against 2.02 mV before, within its 5 mV.
