Rail-to-rail follower datasheet
===============================

The follower is a unity-gain buffer whose input and output both reach
within 0.1 V of either rail. It drives the 2 pF sampling capacitor of a SAR
ADC from a slow sensor node. Complementary lvt input pairs cover the whole
input range. Current switches and 1:3 mirrors move the idle pair's tail
current into the active pair, so the input transconductance, and with it
the gain-bandwidth, stays nearly constant. A folded cascode sums the pair
currents and carries a floating class-AB control, which sets the idle
current of the class-AB output stage. Two Miller capacitors with nulling
resistors compensate the loop.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``in``
     - input
     - signal input, 0.1 V to VDD-0.1 V
   * - ``out``
     - output
     - buffered output, up to 2 pF
   * - ``ibias``
     - input
     - 10 uA reference current sunk into an nfet diode
   * - ``vdd``
     - supply
     - 1.62 V to 1.98 V
   * - ``vss``
     - supply
     - ground

The core ``follower_amp`` has the same ports with the inverting input
``inn`` brought out, and ``follower`` ties ``inn`` to ``out``.

Operating conditions
--------------------

Every figure below was simulated with a 2 pF load, an input source of
10 kOhm with edges of 2 ns, and the reference fed from an ideal 10 uA
source with 10 MOhm and 0.5 pF across it. The corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ff_hot
(1.98 V, 105 C, low), and sf_hot and fs_hot (1.62 V, 105 C, high).

The rows are met with the reference at 10 uA. At 9 uA the GBW at fs_hot
falls below 8 MHz, and at 11 uA the spread at fs_hot and ff_hot exceeds
1.3.

Performance
-----------

Each figure names its source:

- Extracted figures come from ``signoff run signoff/follower.toml``, which
  runs every row on the netlist that Magic extracts from the drawn
  ``follower_amp`` core (see Layout below).
- Schematic figures are the worst corner of point L3 of ``make sizing``
  on the leaf netlists without wire loads, run with
  ``SIZING_FLAGS="--every-row --grid --mismatch-samples 10
  --offset-samples 30"`` (the last line of ``runs/sizing.txt`` that starts
  with ``L3``).
- Model figures come from the error-budget model of the ``model`` bench,
  run on block results of the extracted core at the same corner (see
  Error-budget model below).

The extracted and model figures below are from one run of ``signoff run
signoff/follower.toml`` on this revision. Every locked row is met, except
the stretch row of the 10 kHz supply rejection at fs_hot. The run ends in
SIGNOFF OPEN, because the project's row ``gbw_spread_mismatch`` fails and is
listed in ``signoff/pending``.
Offset is the sigma of 30 mismatch samples at tt, and noise and quiescent
current are at tt only.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
     - Source
     - Schematic, worst
   * - smallest GBW over the range (MHz)
     - at least 8
     - 12.20
     - 11.86
     - 11.11
     - 9.23
     - 8.32
     - extracted
     - 8.79 (fs_hot)
   * - GBW spread over the range
     - at most 1.3
     - 1.186
     - 1.143
     - 1.287
     - 1.229
     - 1.280
     - extracted
     - 1.286 (ff_hot)
   * - smallest phase margin (deg)
     - at least 55
     - 71.3
     - 63.1
     - 69.6
     - 73.0
     - 80.7
     - extracted
     - 66.2 (ss_cold)
   * - smallest gain margin (dB)
     - at least 10
     - 14.23
     - 13.61
     - 14.50
     - 15.08
     - 15.47
     - extracted
     - 15.08 (ff_hot)
   * - supply rejection at 500 kHz (dB)
     - at least 20
     - 33.9
     - 34.1
     - 34.2
     - 32.0
     - 32.1
     - extracted
     - 32.5 (sf_hot)
   * - supply rejection at 10 kHz (dB)
     - at least 50 (stretch)
     - 67.0
     - 67.0
     - 53.2
     - 64.2
     - 49.9
     - extracted
     - 48.9 (fs_hot)
   * - 0.3 V to 1.3 V step, settled to 1 mV (ns)
     - at most 500
     - 109
     - 128
     - 108
     - 137
     - 166
     - extracted
     - 158 (fs_hot)
   * - model's settling time against the transistors' (%)
     - at most 15
     - 4.9
     - 4.6
     - 0.5
     - 1.5
     - 4.3
     - model and extracted
     - 3.9 (fs_hot)
   * - largest error while following a ramp (0.1 V to VDD-0.1 V
       and back, 40 us each way) (mV)
     - at most 5
     - 0.67
     - 0.54
     - 1.61
     - 0.99
     - 2.43
     - extracted
     - 2.20 (fs_hot)
   * - input level of that largest error (V)
     - 
     - 0.38
     - 0.10
     - 1.44
     - 0.30
     - 0.10
     - extracted
     - 
   * - start-up after a 1 us supply ramp (us)
     - at most 5
     - 0
     - 0
     - 0
     - 0.004
     - 0.010
     - extracted
     - 0.009 (fs_hot)
   * - smallest loop gain at 1 kHz (dB)
     - at least 50 (stretch, own)
     - 68.8
     - 77.8
     - 42.0
     - 61.7
     - 35.4
     - extracted
     - 35.3 (fs_hot)
   * - loop gain at 1 kHz at mid-rail (dB)
     - 
     - 78.5
     - 81.3
     - 58.0
     - 74.3
     - 49.0
     - extracted
     - 48.6 (fs_hot)

.. list-table::
   :header-rows: 1

   * - Parameter at tt
     - Limit
     - Extracted
     - Schematic
   * - offset sigma at 0.2 V, mid-rail and VDD-0.2 V (mV)
     - at most 4
     - 3.17, 2.84, 2.81
     - 2.93, 2.35, 1.87
   * - supply current at mid-rail, reference included (uA)
     - at most 500
     - 250
     - 250
   * - largest error while following a ramp (0.1 V to VDD-0.1 V
       and back, 40 us each way), typical row (mV)
     - at most 5
     - 0.67
     - 0.65
   * - output noise, 1 kHz to 10 MHz (uV rms)
     - at most 200 (stretch)
     - 160
     - 160
   * - noise of the 10 kOhm source resistor at the output (uV rms)
     - 
     - 38.98
     - 38.98
   * - 4kTR of the source through the closed loop of the same run (uV rms)
     - 
     - 38.99
     - 38.98
   * - difference of the two rows above (%)
     - at most 2 (own)
     - 0.011
     - 0.011
   * - GBW spread over the range, typical row (the P switch fault's row)
     - at most 1.3 (own)
     - 1.186
     - 1.184

The spread at ss_cold and sf_hot is also held by a row of the project's own
(``gbw_spread_slow_pfet``, at most 1.3), which gated CI there while the
locked row was still open at the fast-pfet hot corners.

Over 200 fixed-seed mismatch samples at tt (``make offset-mc``) the
extracted core's offset sigma is 3.03, 2.50 and 2.27 mV, and the worst
sample is 8.5 mV, at 0.2 V.

The output noise is from ``.noise`` with the 10 kOhm source resistor made
noiseless. With it noisy the output noise rises by 38.98 uV rms in
quadrature, against 40.7 uV of 4kTR over that band, because the follower's
closed loop is not flat up to 10 MHz. The bench therefore also integrates
the resistor's 4kTR through the closed loop that the same run measures,
and the project's row ``noise_source`` holds the measured share within 2%
of that figure.

The start-up row counts from the end of the 1 us ramp, so it reads at most
10 ns. The bench also prints the time from the start of the ramp, which
is 0.84 us at tt and 0.91 us at ss_cold, so at both the output has settled
before the ramp ends.

The largest ramp error falls at the 0.1 V end at fs_hot and ss_cold, at
0.38 V at tt, at 0.30 V at sf_hot and near the top at ff_hot. The GBW
spread is met at every corner, with 0.013 to spare at ff_hot. The GBW at
fs_hot is met with 4% to spare. The 10 kHz supply rejection, a stretch
row, is missed at fs_hot (49.9 dB), where the loop gain at 10 kHz is what
the P summing stack in triode leaves, and is listed in ``signoff/pending``
with the smallest loop gain at 1 kHz.

The loop gain at 1 kHz at mid-rail is 49.0 dB at fs_hot, the least of the
five corners. The chopped version needs about 61 dB there, and 10 mV more
room for its fold switches. Three attempts at the P summing stack's room
(design failures document, "Room of the P summing stack at fs_hot") did
not reach it with the other rows held. The one that came closest, a
longer O1, gave 64.9 dB on the schematic but raised the spread at ff_hot
to 1.42.

Range ends
----------

The loop bench also prints the GBW at both ends of the input range, on the
single-pair plateaus 0.1 V inside them, at mid-rail and at its peak. The
spread is the peak over the smallest GBW, and where that lies at a range
end it is the peak over the plateau next to that end times that end's own
loss. Each end's loss is also given against mid-rail, and the spread over
0.2 V to VDD-0.2 V shows what the spread would be without the last 100 mV
at each rail. The plateau ratio (``plateau_ratio``) is the GBW at
VDD-0.2 V over the GBW at 0.2 V, the balance of the two pairs. The table
gives these factors on the extracted core, with the schematic's in
parentheses.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak over P plateau (0.2 V)
     - Low-end loss (0.2 V to 0.1 V)
     - Peak over N plateau (VDD-0.2 V)
     - Top loss (VDD-0.2 V to VDD-0.1 V)
     - Low-end loss against mid-rail
     - Top loss against mid-rail
     - Spread, 0.2 V to VDD-0.2 V
     - Plateau ratio
   * - tt
     - 1.106 (1.106)
     - 1.039 (1.038)
     - 1.063 (1.062)
     - 1.103 (1.099)
     - 0.970 (0.971)
     - 0.989 (0.987)
     - 1.186 (1.184)
     - 1.041 (1.041)
   * - ss_cold
     - 1.017 (1.019)
     - 1.012 (1.012)
     - 1.030 (1.027)
     - 1.057 (1.056)
     - 0.941 (0.940)
     - 0.995 (0.989)
     - 1.143 (1.147)
     - 0.987 (0.992)
   * - ff_hot
     - 1.129 (1.132)
     - 1.140 (1.136)
     - 1.054 (1.054)
     - 1.219 (1.212)
     - 1.104 (1.108)
     - 1.102 (1.100)
     - 1.170 (1.164)
     - 1.071 (1.075)
   * - sf_hot
     - 1.086 (1.081)
     - 1.055 (1.054)
     - 1.091 (1.091)
     - 1.126 (1.122)
     - 0.991 (0.991)
     - 1.063 (1.065)
     - 1.157 (1.151)
     - 0.995 (0.990)
   * - fs_hot
     - 1.035 (1.032)
     - 1.156 (1.151)
     - 1.033 (1.025)
     - 1.238 (1.232)
     - 1.033 (1.028)
     - 1.104 (1.092)
     - 1.163 (1.160)
     - 1.002 (1.007)

At ff_hot the low end sets the spread, and at sf_hot and fs_hot the top.
At the low end O2 carries the idle current with 0.1 V across it, and at
L = 0.25 um it is 2 mV in triode at ff_hot (Operating points of the
signal path). At the top O1 is about 40 mV in triode at ff_hot and
fs_hot, and the N pair takes its four tails from the summing sources,
which leaves the class-AB control about 26 uA. At tt and ss_cold the
smallest GBW lies near mid-rail (0.82 V and 0.74 V), between the two
hand-overs, so the spread there is the same over 0.2 V to VDD-0.2 V. The
design failures document gives the sweeps made on each factor.

The plateau ratio stays between 0.987 and 1.071 at the five corners. At
-40 C on the fast-pfet corners it rises to 1.147 (fs, 1.62 V) and 1.105
(ff, 1.98 V), because the P summing stack leaves triode and the N plateau
gets back the GBW that it loses at 105 C. The pairs are balanced between
the two, and the spread there is 1.258 and 1.231 (see below).

.. figure:: loop_vs_input.png

   Unity-gain frequency and phase margin of the loop gain against the input
   level, at the five corners, on the extracted core.

.. figure:: step.png

   Response to a 0.3 V to 1.3 V step at the five corners, and its error
   against the final value with the 1 mV band, on the extracted core.

.. figure:: psrr.png

   Rejection of VDD ripple against frequency, mid-rail input, at the five
   corners, on the extracted core.

.. figure:: noise.png

   Output noise density at tt, mid-rail input, on the extracted core, with
   the source resistor noiseless.

``make plots`` (``doc/plots.py``) draws these plots and the model plot below
from the runs of the last ``signoff run signoff/follower.toml``, and the
spread plot below from ``runs/pvt.txt``.

Spread between the corners and under mismatch
---------------------------------------------

``make pvt`` runs the loop bench at 30 points: the five processes, -40,
27 and 105 C, and 1.62 V with res and cap high or 1.98 V with them low.
It runs each point on the schematic and on the extracted core, and keeps
the figures in ``runs/pvt.txt``. The worst spread over the grid is 1.287
extracted and 1.286 on the schematic, both at ff with 1.98 V and 105 C
(ff_hot). On the extracted core the spread is highest at 105 C for every
process and supply, and the fast-pfet processes (ff and fs) have the
highest spread at every temperature. The table gives the spread on the
extracted core, with the schematic's in parentheses.

.. figure:: spread_pvt.png

   GBW spread over the input range against temperature at each process and
   supply, on the schematic and the extracted core, from ``runs/pvt.txt``.

.. list-table::
   :header-rows: 1

   * - Process
     - Supply, res and cap
     - -40 C
     - 27 C
     - 105 C
   * - tt
     - 1.62 V, high
     - 1.206 (1.204)
     - 1.191 (1.189)
     - 1.252 (1.247)
   * - tt
     - 1.98 V, low
     - 1.198 (1.196)
     - 1.180 (1.177)
     - 1.265 (1.259)
   * - ss
     - 1.62 V, high
     - 1.143 (1.147)
     - 1.162 (1.165)
     - 1.232 (1.228)
   * - ss
     - 1.98 V, low
     - 1.171 (1.175)
     - 1.166 (1.162)
     - 1.247 (1.243)
   * - ff
     - 1.62 V, high
     - 1.248 (1.237)
     - 1.218 (1.209)
     - 1.275 (1.267)
   * - ff
     - 1.98 V, low
     - 1.231 (1.220)
     - 1.229 (1.228)
     - 1.287 (1.286)
   * - sf
     - 1.62 V, high
     - 1.137 (1.141)
     - 1.160 (1.153)
     - 1.228 (1.224)
   * - sf
     - 1.98 V, low
     - 1.171 (1.162)
     - 1.161 (1.156)
     - 1.241 (1.235)
   * - fs
     - 1.62 V, high
     - 1.258 (1.264)
     - 1.239 (1.244)
     - 1.280 (1.263)
   * - fs
     - 1.98 V, low
     - 1.241 (1.244)
     - 1.263 (1.265)
     - 1.286 (1.279)

The project's row ``gbw_spread_cold`` holds the spread at -40 C at fs_hot
and ff_hot, the points where the searched sizing before this one missed
it. It is met at 1.258 and 1.231 extracted (1.264 and 1.220 on the
schematic).

The rows ``gbw_spread_mismatch`` and ``gbw_mismatch`` run the loop at
fs_hot with 10 mismatch samples. The GBW of every sample is at least
8 MHz, but the spread of 3 samples is above 1.3, so the spread row is
open and listed in ``signoff/pending``. On the schematic the worst sample
gives a spread of 1.332 and a GBW of 8.48 MHz, with a sigma of the spread
of 0.036. The attempts on this row are in the design failures document
("Spread under mismatch at fs_hot" and "Searches for the grid and the
samples"). The table gives each sample on the extracted core.

.. list-table::
   :header-rows: 1

   * - Sample at fs_hot
     - GBW spread over the range
     - Smallest GBW (MHz)
   * - 1
     - 1.267
     - 8.32
   * - 2
     - 1.268
     - 8.66
   * - 3
     - 1.318
     - 8.10
   * - 4
     - 1.324
     - 8.03
   * - 5
     - 1.244
     - 8.32
   * - 6
     - 1.282
     - 8.37
   * - 7
     - 1.271
     - 8.29
   * - 8
     - 1.302
     - 8.39
   * - 9
     - 1.284
     - 8.28
   * - 10
     - 1.272
     - 8.62

At ff_hot the spread under mismatch also exceeds 1.3 in many samples, more
often than at fs_hot. No row runs mismatch at ff_hot, because the
specification's spread row binds at the corners without mismatch.


Error-budget model
------------------

``model/follower.py`` holds the follower's error budget as equations, and
``model/bench.py`` is the ``model`` bench that feeds it. The bench runs
block decks on the extracted core at the corner under test, in the same
sign-off run, then the project's step, supply and noise benches, and
prints the model's settling time against the transistors'.

Block results that the model reads:

- ``benches/model/loop.sp`` gives the loop gain at 0.1 V, 0.3 V, 1.3 V,
  mid-rail and VDD-0.1 V.
- ``benches/model/transfer.sp`` gives the closed-loop transfer from rail to
  rail, for the swing and the systematic offset.
- ``benches/model/slew.sp`` holds the output-stage gates and the output of
  two open-loop copies of the core, with the input 0.3 V above or below
  the output. The currents into the held gates are the slew currents
  against the output level, and their 1 MHz part gives the Miller
  capacitance.
- ``benches/model/charge.sp`` gives the current that the held pairs take as
  the input steps, which holds the charge moved off the tail nodes.
- ``benches/supply.sp`` and ``benches/noise.sp`` give the supply rejection
  and the ``.noise`` density.

The step is integrated with a time step of 0.05 ns:

.. math::

   \frac{dx}{dt} = \min\left(\max\left(\omega_i\,(v_{in} - v_{out}),
   \; -\frac{I_{fall}(v_{out})}{C(v_{out})}\right),
   \; \frac{I_{rise}(v_{out}) + I_{tail}(t)}{C(v_{out})}\right)

   v_{out} = H(s)\,x

``x`` is the output-referred Miller integrator. Its unity-gain frequency
``wi`` is read from the loop gain at 1.3 V at a tenth of the crossing.
``H`` is the rest of the measured loop gain at 1.3 V, ``L s / wi``, fitted
up to twice the crossing with four zeros and five poles, so the low-
frequency doublet and the finite gain at fs_hot and ff_hot are kept. A
fitted pole above that band with a zero within 5% of it is dropped with
the zero, because the data do not hold such a pair, and lightly damped it
rings long after the step (on an earlier sizing one at 36 MHz put the
model 64% off the transistors at ff_hot). The slew currents and the Miller
capacitance are integrated against the output level, because the step
slews at one rate below the P pair's hand-over and at another above it.
The tail charge raises only the rising limit, since it flows through the
steered half of the pair.

The budget at every corner (``make model-report``, kept in
``runs/model_budget.txt``) gives the offset, the gain error at the loop
levels, the supply rejection at 10 kHz and 500 kHz, the slew rates and slew
time, the swing and the noise. From the run of this revision:

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - settling, model (ns)
     - 113.9
     - 122.0
     - 108.0
     - 138.7
     - 159.0
   * - settling, transistors (ns)
     - 108.6
     - 127.8
     - 108.5
     - 136.7
     - 166.1
   * - Miller integrator at 1.3 V (MHz)
     - 14.6
     - 13.9
     - 12.4
     - 10.7
     - 10.0
   * - slew rate up, mid-rail (V/us)
     - 9.2
     - 8.6
     - 11.0
     - 7.9
     - 8.3
   * - slew time, 0.3 V to 1.3 V (ns)
     - 101
     - 103
     - 90
     - 105
     - 118
   * - systematic offset, mid-rail (mV)
     - -0.12
     - -0.07
     - -0.56
     - -0.27
     - 1.05
   * - gain error at 1.3 V (mV)
     - 0.11
     - 0.10
     - 1.85
     - 0.16
     - 4.87
   * - lowest and highest output within 1 mV of the input, DC (V)
     - 0.01 and 1.80
     - 0.00 and 1.62
     - 0.05 and 1.94
     - 0.01 and 1.62
     - 0.20 and 1.57
   * - output noise, 1 kHz to 10 MHz (uV rms)
     - 161
     - 130
     - 183
     - 180
     - 187

The model's noise integrates the same ``.noise`` density as the noise row,
and agrees with the bench's figure at tt to 0.1 uV. The model lands within
4.9% of the transistors at every corner, and a model with one slew rate and
the mid-rail loop is 5% to 22% high (row "settling, one slew rate and
mid-rail loop" of ``make model-report``). At fs_hot the smallest loop gain
at 1 kHz falls to 35.4 dB at the 1.52 V end, with the P summing stack in
triode, so the systematic offset there is 1.05 mV and the gain error at
1.3 V 4.87 mV. The ramp error row (at most 5 mV) is met there at 2.43 mV.
The attempts that led to this model are in the design failures document.

.. figure:: model_step.png

   The model's step against the transistors' at the five corners, and their
   difference, on the extracted core.

Hand-over of the input pairs
----------------------------

At low inputs the N pair's tail current is switched into the P pair, and
at high inputs the P pair's into the N pair. Each switch starts to conduct
when its pair's common source reaches the tail's saturation edge. Its gate
voltage comes from a replica of the switch stacked on a replica tail that
is held just inside triode. At ss_cold both pairs carry at least 90% of
their tails over 95 mV of input, and the gain of the ring of switches and
mirrors stays at most 0.0099, so it cannot latch. The ``handover`` and
``tails`` benches check both at every corner.

Biasing
-------

The block needs only the 10 uA reference at ``ibias``. The bias cell copies
it into the tail, switch, cascode, source and class-AB bias lines. The
cascode gates sit beyond a replica's gate voltage by the drop across a
poly resistor (RCP on the P side, RCN on the N side), to keep the summing
sources and mirror just saturated.

Layout
------

``layout/follower_amp.tcl`` draws the whole core in Magic from the kit's
device generators and wires it itself. It reads every device size from
the leaf netlists (``layout/sizes.py``), so the drawn core follows the
leaves. The input pairs are common-centroid
with dummies, the nfet pair in a p-well inside deep n-well. Each 1:3 mirror
has its small device between two halves of the large one, and the summing
sources and the summing mirror are interdigitated. C1 and C2 sit side by
side, away from the input and bias lines. Every gate contact is drawn above
the diffusion, the short fingers of O2 and its replica (L = 0.25 um)
included. The core's bounding box is 14,209 um2. ``signoff run
signoff/follower_core.toml`` finds it DRC clean with its LVS matched,
extracts it, and checks its supply current (315 uA at ff_hot) and offset
(0.56 mV at ff_hot) as a follower (SIGNOFF PASS on this revision).

.. figure:: layout.png

   The drawn ``follower_amp`` core.

