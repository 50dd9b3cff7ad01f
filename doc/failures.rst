Design failures
===============

Each failure met while the follower was designed is kept here with its
cause and its fix. Figures come from ngspice runs of the first-cut netlists
at the corner named.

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
(0.17 V at L = 1 um), against 0.69 V at ss_cold. O1 then needs only 0.19 V
of gate drive, which leaves about 0.2 V for the summing source and cascode
above gp, so both leave saturation. The loop gain falls to about 44 dB at
mid-rail and the GBW to 3.9 MHz at the range end. This is open and listed
in ``signoff/pending``.
