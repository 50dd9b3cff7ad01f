Design failures
===============

Each note below gives a failure met while the follower was designed, its cause
and its fix, or where it stands open. The sweep records are in ``runs/``, with
one line a sizing point in ``runs/sizing.txt``. The earlier figures come from
ngspice runs of design copies of the leaf netlists, made with scripts that are
not part of the project. The datasheet gives the sign-off figures.

GBW collapse at the range ends
------------------------------

At tt the unity-gain frequency fell from 14 MHz at mid-rail to 7 MHz with the
input at VDD-0.1 V, a spread of 2.5. O1 (20/0.5 at 60 uA) had a saturation
voltage of 0.32 V and sat in triode 0.1 V from the rail, so the Miller
capacitors lost the output stage's gain. O1 was widened to 120/0.5, O2 to
20/0.5, and the idle current was lowered through the replica ratios, so both
stay saturated within 0.1 V of the rails. The spread at tt became 1.26.

Offset sigma at the limit
-------------------------

Twenty mismatch samples at mid-rail gave a sigma of 4.1 mV. The summing sources
and mirror ran at short length with a high gm/Id, so their current mismatch
referred to the input was larger than that of the lvt pfet pair (24/1, about
11 mV um). The pairs went to 16/4 and 48/2, and the summing sources and mirror
to 80/4 and 20/4 at a lower gm/Id. The sigma became 1.2 to 1.9 mV over the
three inputs.

Summing sources in triode
-------------------------

The first summing sources (20/2 at 50 uA, from a 4/2 diode) delivered 35 uA,
because their overdrive of 0.4 V exceeded the 0.2 V or so across them. They now
carry 40 uA at 80/4 from a 20/4 diode.

Phase margin with R equal to 1/gm
---------------------------------

With R1 and R2 near 1/gm of their output devices (about 2.9 kOhm) the phase
margin at tt was 56 degrees and the gain margin 11.5 dB. At 4.8 kOhm the zero
moves lower in the left half-plane and the phase margin is 62 degrees.

Headroom at the fast-pfet corners
---------------------------------

At fs_hot the mid-rail loop gain fell to about 44 dB, the GBW at the low end to
3.9 MHz and the spread to 3.5. The lvt pfet threshold there falls to about
0.08 V at L = 0.5 um (0.69 V at ss_cold), so O1 needed only 0.19 V of gate
drive and left about 0.2 V for the summing source and cascode above gp, which
both left saturation. Wider summing sources (200/4) and summing mirror (50/2),
with 0.2 V and 0.15 V across them, held the GBW at 8.3 MHz or more at every
corner and brought the fs_hot spread to 1.62. A longer O1 (240/1), summing
sources in weak inversion (400/4) and the 1:3 mirrors at 1:2.5 and 1:2.75 were
not kept, and the spread at the hot corners and the follow error at fs_hot
stayed open.

Closing the hot corners together
--------------------------------

Attempts 4 to 7 made the headroom changes together on a design copy at all five
corners. The range ends set the spread, because the output device on the near
rail leaves saturation (O1 at 1.7 V and tt has gm 602 uS and gds 289 uS).
Attempt 4 (summing sources 400/4, O1 100/1, C1 and C2 at 24 x 24 um) raised the
mid-rail loop gain at fs_hot from 44.8 to 76.9 dB and cut the follow error
there from 6.9 to 2.9 mV. But the N pair left the floating pair only 9 uA of
the 40 uA summing current at the top, where O1 needs about 0.14 V to saturate,
and the top GBW fell to 6.7 MHz at fs_hot and 7.2 MHz at sf_hot (limit 8).
Attempts 5 to 7 traded the same figures (attempt 7 reached 1.42 at fs_hot with
42 degrees at ff_hot), and none was kept. The spread and follow rows stayed in
``signoff/pending``. Closing them needs an output stage whose current does not
rise at the range ends while O1 keeps at least 0.3 V of gate drive at fs_hot.

Margins lost to extraction
--------------------------

In ``signoff run signoff/follower.toml`` the extracted netlist of the first
drawn core gave 7.90 MHz at fs_hot against 8 MHz (8.33 MHz on the schematic)
and a gain margin of 9.91 dB at ff_hot against 10 dB (10.2 dB on the
schematic). Extraction put 101 fF of wiring on each fold node dn1 and dn2, most
of it inside the interdigitated summing sources, and 38 fF and 46 fF from gp
and gn in parallel with C1 and C2. Attempt 4, kept, drew the summing sources at
100/2 and their reference at 25/2 (same W/L, half the area), which brought the
fold nodes to 82 fF, and trimmed C1 and C2 to 19.7 x 19.7 um. The extracted
core then gave 8.17 MHz at fs_hot and 10.17 dB at ff_hot. The offset sigmas
(30 samples at tt) rose from 2.57, 2.15 and 1.49 mV to 3.00, 2.67 and 2.24 mV
against 4 mV, because the shorter sources match less well.

Error-budget model of the step
------------------------------

The model's settling time must lie within 15% of the transistors'. A pole pair
fitted at 1.3 V with the tail charge added to the slew rate throughout was
27.9% off at sf_hot, because the charge held its output about 1 mV above the
input until 130 ns. With the charge on the rising slew limit only, the model
was still 23.2% off at ff_hot and -18.2% at fs_hot, because a pole pair misses
the doublet near 0.4 MHz in the loop at fs_hot, which gives the transistor step
a tail of 14 ns. The kept model reads the Miller integrator from the loop gain
at a tenth of the crossing and fits the rest with four zeros and five poles
(Sanathanan-Koerner iterations). The error became -11.6% at tt, -6.7% at
ss_cold, 10.5% at ff_hot, -0.3% at sf_hot and -8.3% at fs_hot. The first bench
took more than 13 minutes at fs_hot, because its open-loop sweeps needed gmin
stepping, and with the closed loop in its own deck it takes about 2 minutes.

Holding the range ends at 105 C
-------------------------------

Attempts 8 to 13 added room for the P stack, a steady idle current, pairs
balanced at 105 C, share compensation and compensation, on a design copy with
the extracted wire loads. Attempt 8 cut the ramp error at fs_hot from 6.44 to
1.39 mV, but O1 at L = 1 um needs about 0.13 V to saturate at the top and
lowered the second pole, which cost 9 degrees of phase margin at ss_cold and
2.3 dB of gain margin at ff_hot. The best, attempt 12, held the margins with a
worse spread and a ramp error of 7.43 mV. The room for the P stack needs a
dense O1, which neither saturates at the top nor keeps the second pole where
the compensation needs it. No attempt was kept, and the spread row and the ramp
row stayed in ``signoff/pending``.

Where the spread stands at 105 C
--------------------------------

On the extracted core the spread was 1.58 at ff_hot and 1.64 at fs_hot, set at
the low end, and 1.40 at sf_hot, set at the top. Where the smallest GBW lies at
a range end, the spread is the peak over the plateau next to that end times
that end's own loss. Each factor has a floor:

- The peak is about 1.07 over the P plateau and up to 1.20 over the N plateau,
  which sits below the P plateau. Lowering it needs the pairs balanced at
  105 C.
- The low-end loss follows O2, 70 to 80 mV in triode at fs_hot and ff_hot with
  the idle current and 0.1 V across it. At sf_hot, 17 mV in triode, the loss is
  1.14.
- The top loss follows O1, which needs \|Vgs\| of at least 0.3 V for the P
  stack at fs_hot. With \|Vth\| of 0.17 V at L = 1 um it then sits at pinch-off
  with 0.1 V across it, and the loss is at least 1.11 to 1.17.

The floors put fs_hot at no less than about 1.11 x 1.11 = 1.23 at the top and
1.07 x 1.14 = 1.22 at the low end, so 1.3 is not ruled out. The best spread
reached at fs_hot was 1.54 (O1 120/0.75), and the row stayed open.

Centring from the sweeps
------------------------

From here every point is a ``make sizing`` run, and before the local searches
``runs/sizing.txt`` held 285 lines from 24 sweeps. F1, the centring point of
the design review, gave 54.4 deg and 9.90 dB at the ss_cold crossing with res
and cap low on its extracted core, so R1 and R2 went to L = 18 um (point
centre.11). That point (F2) was drawn, and its extracted core failed the locked
offset rows at 4.38, 4.41 and 3.64 mV (30 samples), though 200 samples give
3.41, 3.18 and 2.61 mV. The summing sources at L = 1 um had raised the sigma,
and the offset sweeps show that their share falls with length and not with
width, so they went to 200/2. The output stage (sweeps o2l and float) gave back
the GBW, and C1 and C2 at 22.7 um with R1 and R2 at L = 20 um spent it on the
crossing. The kept point, miller.1 in ``runs/sizing.txt``, meets every centring
target on the schematic, but the locked spread row stayed open at ff_hot
(1.345) and fs_hot (1.329).

Model ringing after the step at ff_hot
--------------------------------------

On the centred extracted core the model settled in 178.8 ns at ff_hot against
the transistors' 109.0 ns (64%). The fit had placed a lightly damped pole pair
at -1.8 +/- 36.1j MHz, with a zero pair 1.7% from it, above the fit band where
no data hold it, and the pair rang for about 100 ns. The fit now drops a pole
above its band together with a zero within 5% of it and fits the numerator
again. The model is 0.4% off at ff_hot and at most 3.4% at every corner.

Gate contacts of short fingers
------------------------------

O2 and its replica at L = 0.25 um gave 28 Magic DRC errors and a short from out
to vss. Below L = 0.26 um and with more than one finger the kit's generator
alternates the gate contacts between top and bottom, and with every gate led up
by the script the bottom contacts' metal touched the source and drain columns.
The script now asks for every contact on top (``min_allc 0``) with the fingers
spaced for a row of contacts (``min_effl``), and stops if a gate contact lies
below the diffusion. The generator also shrinks a capacitor side above 30 um
without a warning (met at 32.1 um), so the script lifts that limit and checks
the drawn plate.

Source resistor noise below its window
--------------------------------------

The source resistor's share of the output noise must lie within 39.9 to 41.5 uV
(4kTR is 40.7 uV). The centred core gives 38.5 uV, extracted and schematic
alike, because its closed loop is 1.4 dB down at 10 MHz. The bench's
``source_loop_uv``, the resistor's 4kTR through the closed loop of the same
run, reads 38.491 uV against 38.486 uV measured at tt, so the shortfall is the
loop's own response. Meeting the window needs peaking or about 28 MHz of
closed-loop bandwidth. The gain margin is the tightest centring figure, so the
compensation stays, and the row stays open in ``signoff/pending`` with its
limit unchanged.

The spread at the fast-pfet hot corners on the full core
--------------------------------------------------------

The floor analysis of the design review put the spread at ff_hot and fs_hot at
1.24 to 1.37 in a reduced loop of the output devices alone. On the full core
each corner reached 1.3 on its own (1.236 at fs_hot at point floor.10, 1.298 at
ff_hot at point pairs.9), never both together with the other rows, and the fix
needed the local search of the next note. The levers fight:

- O2 at L = 0.25 um brings the low-end loss to 1.17 to 1.25, and a shorter O2
  costs the output stage's gain.
- A higher summing current lowers the top loss, but puts the P summing source
  and cascode into triode at fs_hot, where they lose part of the N pair's
  signal current, so the peak over the N plateau rises to 1.27 to 1.63 (sweeps
  c2 and top). The reduced loop leaves this out.
- A low idle current brings fs_hot to 1.24 to 1.31 but ff_hot to 1.47 to 1.53,
  and wider pairs (pairs.5, pairs.9) take the crossing's gain margin below
  10 dB.

Local search for the spread at every corner
-------------------------------------------

``make sizing-search`` moves many sizes at once and keeps a new point only when
it lowers the largest relative miss over its targets. Its searches hot to hot4
are in ``runs/sizing.txt``, and point hot2.r8c4 is the design. On its extracted
core ``signoff run signoff/follower.toml`` meets every locked row, with a
spread of 1.263 at tt, 1.276 at ss_cold, 1.288 at ff_hot, 1.212 at sf_hot and
1.293 at fs_hot. The search traded the ss_cold crossing with res and cap low,
now 52.7 deg and 9.48 dB against 59.8 deg and 10.42 dB on the centred core
(``make crossings``, ``runs/crossings.txt``), which stands in
``signoff/pending``. No point of the searches held it at 57.5 deg with the
spread at 1.28. At fs_hot the P summing source goes from 6 to 25 mV into triode
at mid-rail on the schematic, and ``make model-report``
(``runs/model_budget.txt``) gives a systematic offset of 2.28 mV against
0.93 mV. The ramp error there reads 3.43 mV, within its 5 mV.

Spread at -40 C on the fast-pfet corners
----------------------------------------

The searched core met the spread at the five corners on its extracted netlist,
but missed it between them when run unchanged (extracted, loop bench). At fs
with 1.62 V and -40 C, res and cap high, the spread was 1.442, and at ff with
1.98 V and -40 C, res and cap low, it was 1.343. ``make pvt`` on the schematic
(``runs/pvt.txt`` of that sizing) put the worst of its 30 points at 1.443, and
every point at -40 C on a fast pfet above 1.3.

The op_table bench, run at fs_hot and again with ``--at temp=-40``, shows that
the pairs' gm ratio moves little with temperature. With the input 0.1 V from
a rail, MN1 gives 192 uS at 105 C and 269 uS at -40 C, and MP1 144 uS and
189 uS, so N over P is 1.33 and 1.42. The N pair carries 20.0 uA at both
temperatures, while the P pair falls from 19.8 to 17.9 uA at -40 C, which
accounts for most of that 7%. The gm over Id of both pairs rises by the same
1.4 times, so the inversion level is not the cause. The loop bench's plateaus
tell the rest. At -40 C they follow the pairs (17.30 and 12.43 MHz, a ratio of
1.39), but at fs_hot the N plateau reaches only 10.94 MHz against 10.72 MHz
(1.02). There the P summing source and cascode are in triode (\|Vgs(O1)\| at
idle 0.166 V against Vds,sat of 0.134 V and 0.178 V) and shunt about a fifth
of the N pair's signal current to vdd. The sizing that balanced the pairs at
105 C had balanced them against that loss, which is gone at -40 C.

Narrowing the N pair alone (sweep room, ``runs/sizing.txt``) brought fs at
-40 C to 1.32 but fs_hot to 1.40, and widening the P summing stack for room
raised the N plateau at fs_hot (to 12.0 MHz at point room.4) and with it the
spread there. The fix is the sizing of search lin3 (point L3) in the note on the linear
searches below.

Room of the P summing stack at fs_hot
-------------------------------------

At fs_hot the P summing source and cascode between vdd and gp get only
\|Vgs(O1)\| at idle, 0.166 V, against about 0.31 V of saturation voltage, so
the loop gain at 1 kHz at mid-rail is 48 dB (the chopped version needs about
61 dB there, and 10 mV more for its fold switches). Three attempts were made,
each recorded with its figures at fs_hot on the schematic:

1. Wider P cascodes and summing sources (sweep room, points room.3 to room.5
   and R24). The source leaves triode (-25 to +7 mV of margin), the cascode
   stays 122 to 134 mV in triode, and the gain at mid-rail rises only to
   50.3 dB.
2. O1 and its replica at L = 0.7 and 1 um (points room.7, room2.3 and sweep
   o1long), where \|Vth\| at fs_hot is larger. At 300/1 the source has 51 mV
   of margin, the cascode -74 mV, and the gain at mid-rail reaches 64.9 dB.
   The longer O1 saturates worse 0.1 V from the top rail, so the top end loses
   1.30 to 1.32 of GBW at the hot corners: the spread is 1.42 at ff_hot, and
   with the pairs rebalanced (sweep o1mix) 1.54 to 1.83 at ff_hot with 7.3 to
   7.9 MHz at fs_hot. Its gate capacitance also takes the ss_cold crossing
   with res and cap low to 50.6 to 51.2 deg.
3. No P cascodes, the floating class-AB control fed from the summing sources'
   drains (record nocascode in ``runs/room.txt``, leaf netlist edited). The
   source is saturated at fs_hot, the gain at mid-rail is 53.4 dB and the N
   plateau comes back (plateau ratio 1.21). The N pair's drain then sits at
   gp, so on a slow pfet the N pair is in triode at the top of the range: the
   smallest loop gain at ss_cold falls to 34.6 dB at 1.52 V.

None of the three gives the stack its room without a loss elsewhere, because
the room and the top end both depend on O1 at the fast-pfet hot corners: a
denser or longer O1 gives room and pinches off 0.1 V from the rail. The design
keeps O1 near L = 0.6 um, and the chopped version must take its fold switches'
drop from a stack that is in triode at fs_hot.

Spread under mismatch at fs_hot
-------------------------------

Ten mismatch samples at fs_hot gave a spread of up to 1.422 on the schematic
(point leaves with ``--mismatch-samples 10``), against 1.277 without mismatch.
The plateaus moved by up to 7%, and a spread, as the largest over the smallest
GBW, rises whichever way a plateau moves. Larger 1:3 mirrors and switches
(sweep match) left the worst sample at 1.40 to 1.41. The tail currents come
through chains of four to six mirrors at L = 0.5 um, and the bias chains at
four times their area (sweep biasarea) lowered the sigma from 0.044 to 0.024
to 0.030, but moved the nominal GBW and spread. The linear searches below take
the chains' area as one knob and the worst sample as a target.

Searches for the grid and the samples
-------------------------------------

The random local search of the earlier note (search cold, from point R24 with
grid and mismatch targets) found no better point in four rounds, because a
move of three knobs rarely lowers the largest miss over 40 targets at once.
``make sizing-search`` therefore gained a linear method: each round moves
every knob once, fits the change of every target's miss, and tries the move
that minimises the largest predicted miss within a trust radius. Search lin
took the worst listed grid point from 1.443 to 1.289 in five rounds, but let
the GBW at fs_hot fall to 8.25 MHz, because every target weighed the same.
Search lin2 weighed the locked rows' margins twice (point lin2.r1s2, called
L2). Run with every row, L2 lost the hand-over overlap at ss_cold (20 mV
against at least 80), which no search point had run, so the hand-over and the
model bench at ss_cold were added to every point. The overlap turned out to
hang on the N tail's width against its replica (105 mV at 6% more width, point lin3.r1k5), and
search lin3 restored it in one round (point L3). Search lin4 then weighed the
spread at the five corners four times.

The design is point L3, kept after every row, the whole grid and ten
mismatch samples were run on its schematic (``make sizing`` with
``--every-row --grid --mismatch-samples 10 --offset-samples 30``). On its
extracted core the spread is at most 1.287 over the five corners and over the
30 points of ``make pvt``, and 1.258 and 1.231 at -40 C on the fast-pfet
corners, and the GBW of every mismatch sample at fs_hot is at least 8.03 MHz.
Three of the ten samples still exceed a spread of 1.3 (1.324 at worst), which
stands open. The price is the ss_cold crossing with res and cap low, whose
phase margin falls from 52.7 to 49.0 deg on the extracted core. Longer nulling
resistors or larger Miller capacitors (sweep cross) buy 2.1 to 5.6 deg there on
the schematic, but raise the spread at ff_hot to 1.29 to 1.30 and the worst
mismatch sample to 1.33 to 1.36, or take the GBW at fs_hot to 8.1 MHz, so the
crossing stays listed.
