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

Performance
-----------

Each figure names its source:

- Extracted figures come from ``signoff run signoff/follower.toml``, which
  runs every row on the netlist that Magic extracts from the drawn
  ``follower_amp`` core (see Layout below).
- Schematic figures are the worst corner of ``signoff sim
  signoff/follower.toml ... --schematic`` on the leaf netlists without wire
  loads, run on this revision.
- Model figures come from the error-budget model of the ``model`` bench,
  run on block results of the extracted core at the same corner (see
  Error-budget model below).

The extracted and model figures below are from one run, ``signoff run
signoff/follower.toml`` of 2026-12-25 on this revision (SIGNOFF OPEN: the
source resistor's noise row is open, and every locked row is met). Offset
is the sigma of 30 mismatch samples at tt, and noise and quiescent current
are at tt only.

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
     - 12.05
     - 11.90
     - 11.23
     - 9.76
     - 8.43
     - extracted
     - 8.86 (fs_hot)
   * - GBW spread over the range
     - at most 1.3
     - 1.263
     - 1.276
     - 1.288
     - 1.212
     - 1.293
     - extracted
     - 1.278 (ss_cold)
   * - smallest phase margin (deg)
     - at least 55
     - 73.4
     - 68.1
     - 70.9
     - 77.5
     - 82.6
     - extracted
     - 71.1 (ss_cold)
   * - smallest gain margin (dB)
     - at least 10
     - 12.16
     - 11.40
     - 12.89
     - 12.83
     - 12.98
     - extracted
     - 12.45 (ss_cold)
   * - supply rejection at 500 kHz (dB)
     - at least 20
     - 33.6
     - 33.3
     - 34.0
     - 31.7
     - 31.8
     - extracted
     - 32.3 (sf_hot)
   * - supply rejection at 10 kHz (dB)
     - at least 50 (stretch)
     - 67.1
     - 66.5
     - 54.5
     - 65.0
     - 52.1
     - extracted
     - 50.9 (fs_hot)
   * - 0.3 V to 1.3 V step, settled to 1 mV (ns)
     - at most 500
     - 120
     - 113
     - 104
     - 139
     - 169
     - extracted
     - 162 (fs_hot)
   * - model's settling time against the transistors' (%)
     - at most 15
     - 0.4
     - 4.8
     - 0.7
     - 1.8
     - 2.9
     - model and extracted
     - 5.4 (ss_cold)
   * - largest error while following a ramp (mV)
     - at most 5
     - 0.61
     - 0.53
     - 1.31
     - 0.80
     - 3.43
     - extracted
     - 3.20 (fs_hot)
   * - input level of that largest error (V)
     - 
     - 0.97
     - 0.41
     - 1.40
     - 0.28
     - 0.10
     - extracted
     - 
   * - start-up after a 1 us supply ramp (us)
     - at most 5
     - 0.002
     - 0
     - 0.005
     - 0.007
     - 0.017
     - extracted
     - 0.014 (fs_hot)
   * - smallest loop gain at 1 kHz (dB)
     - at least 50 (stretch, own)
     - 71.6
     - 78.6
     - 41.2
     - 64.7
     - 34.8
     - extracted
     - 34.6 (fs_hot)

.. list-table::
   :header-rows: 1

   * - Parameter at tt
     - Limit
     - Extracted
     - Schematic
   * - offset sigma at 0.2 V, mid-rail and VDD-0.2 V (mV)
     - at most 4
     - 2.43, 1.89, 1.59
     - 2.57, 2.07, 1.56
   * - supply current at mid-rail, reference included (uA)
     - at most 500
     - 247
     - 247
   * - largest error while following a ramp, typical row (mV)
     - at most 5
     - 0.61
     - 0.59
   * - output noise, 1 kHz to 10 MHz (uV rms)
     - at most 200 (stretch)
     - 161
     - 161
   * - noise of the 10 kOhm source resistor at the output (uV rms)
     - 39.9 to 41.5 (own)
     - 38.8
     - 38.8
   * - 4kTR of the source through the closed loop of the same run (uV rms)
     - 
     - 38.8
     - 38.8
   * - GBW spread over the range, typical row (the P switch fault's row)
     - at most 1.3 (own)
     - 1.263
     - 1.257

The spread at ss_cold and sf_hot is also held by a row of the project's own
(``gbw_spread_slow_pfet``, at most 1.3), which gated CI there while the
locked row was still open at the fast-pfet hot corners.

Over 200 fixed-seed mismatch samples at tt (``make offset-mc``) the
extracted core's offset sigma is 2.64, 2.23 and 1.72 mV, and the worst
sample is 7.7 mV.

The output noise is from ``.noise`` with the 10 kOhm source resistor made
noiseless. With it noisy the output noise rises by 38.8 uV rms in
quadrature, against 40.7 uV of 4kTR over that band. The difference is the
follower's closed loop, which is 0.4 dB down at 5 MHz and 1.4 dB down at
10 MHz at tt. The bench integrates the resistor's 4kTR through the closed
loop that the same run measures, and gets 38.8 uV as well, so the row of
the project's own that holds the share to 39.9 to 41.5 uV is open.

The start-up row counts from the end of the 1 us ramp, so it reads at most
17 ns. The bench also prints the time from the start of the ramp: 1.00 us
at tt and 0.86 us at ss_cold.

The largest ramp error falls at the 0.1 V end at fs_hot, near mid-rail at
tt, at the P-side hand-over (0.41 V and 0.28 V) at ss_cold and sf_hot and
near the top at ff_hot. The GBW spread is met at every corner, with 0.007
to spare at fs_hot. The GBW at fs_hot is met with 5% to spare.

Range ends
----------

The loop bench also prints the GBW at both ends of the input range, on the
single-pair plateaus 0.1 V inside them, at mid-rail and at its peak. The
spread is the peak over the smallest GBW, and where that lies at a range
end it is the peak over the plateau next to that end times that end's own
loss. Each end's loss is also given against mid-rail, and the spread over
0.2 V to VDD-0.2 V shows what the spread would be without the last 100 mV
at each rail. The table gives these factors on the extracted core, with
the schematic's in parentheses.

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
   * - tt
     - 1.184 (1.181)
     - 1.041 (1.040)
     - 1.033 (1.032)
     - 1.123 (1.119)
     - 0.979 (0.981)
     - 0.921 (0.922)
     - 1.263 (1.257)
   * - ss_cold
     - 1.209 (1.208)
     - 1.012 (1.012)
     - 1.014 (1.012)
     - 1.072 (1.070)
     - 1.074 (1.071)
     - 0.953 (0.948)
     - 1.276 (1.278)
   * - ff_hot
     - 1.086 (1.085)
     - 1.172 (1.167)
     - 1.053 (1.052)
     - 1.223 (1.216)
     - 1.064 (1.067)
     - 1.077 (1.077)
     - 1.201 (1.192)
   * - sf_hot
     - 1.120 (1.116)
     - 1.061 (1.060)
     - 1.056 (1.056)
     - 1.149 (1.144)
     - 0.986 (0.991)
     - 1.006 (1.012)
     - 1.212 (1.201)
   * - fs_hot
     - 1.061 (1.055)
     - 1.219 (1.211)
     - 1.044 (1.034)
     - 1.239 (1.232)
     - 1.068 (1.058)
     - 1.068 (1.055)
     - 1.212 (1.208)

At ff_hot and fs_hot the range-end losses set the spread. At the low end
O2 carries the idle current with 0.1 V across it, and at L = 0.26 um it is
within 9 mV of saturation there (``doc/operating_points.rst``). At the top
the N pair takes its four tails from the summing sources, and the
class-AB control is left with about 25 uA. At tt and ss_cold the smallest
GBW lies near mid-rail, between the two hand-overs, so the spread there is
the same over 0.2 V to VDD-0.2 V. The design failures
document gives the sweeps made on each factor.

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
from the runs of the last ``signoff run signoff/follower.toml``.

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
rings long after the step (at ff_hot one at 36 MHz put the model 64% off
the transistors). The
slew currents and the Miller capacitance are integrated against the output
level, because the step slews at one rate below the P pair's hand-over and
at another above it. The tail charge raises only the rising limit, since it
flows through the steered half of the pair.

The budget at every corner (``make model-report``, kept in
``runs/model_budget.txt``) gives the offset, the gain error at the loop
levels, the supply rejection at 10 kHz and 500 kHz, the slew rates and slew
time, the swing and the noise. From the run above:

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - settling, model (ns)
     - 119.2
     - 107.7
     - 105.2
     - 141.7
     - 163.8
   * - settling, transistors (ns)
     - 119.6
     - 113.1
     - 104.5
     - 139.2
     - 168.8
   * - Miller integrator at 1.3 V (MHz)
     - 15.1
     - 15.3
     - 12.3
     - 11.3
     - 10.0
   * - slew rate up, mid-rail (V/us)
     - 8.5
     - 9.7
     - 10.7
     - 7.6
     - 7.8
   * - slew time, 0.3 V to 1.3 V (ns)
     - 104
     - 99
     - 94
     - 104
     - 125
   * - systematic offset, mid-rail (mV)
     - -0.09
     - -0.04
     - -0.24
     - -0.19
     - 2.28
   * - gain error at 1.3 V (mV)
     - 0.10
     - 0.09
     - 2.15
     - 0.15
     - 4.97
   * - output within 1 mV of the input, DC (V)
     - 0.00 to 1.80
     - 0.00 to 1.62
     - 0.06 to 1.96
     - 0.01 to 1.62
     - 1.54 to 1.58
   * - output noise, 1 kHz to 10 MHz (uV rms)
     - 161
     - 119
     - 186
     - 179
     - 190

The model's noise integrates the same ``.noise`` density as the noise row,
and agrees with the bench's figure at tt to 0.1 uV. The model lands within
4.8% of the transistors at every corner, and a model with one slew rate and
the mid-rail loop is 12% to 24% high (row "settling, one slew rate and
mid-rail loop" of ``make model-report``). At fs_hot the loop gain at 1 kHz
falls to 34.8 dB, with the P summing stack in triode, so the systematic
offset there is 2.3 mV and the gain error at 1.3 V 5.0 mV. The output then stays
within 1 mV of the input only near 1.55 V, while the ramp error row (at most
5 mV) is met at 3.4 mV. The attempts that led to this model are
in the design failures document.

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
mirrors stays at most 0.011, so it cannot latch. The ``handover`` and
``tails`` benches check both at every corner.

Biasing
-------

The block needs only the 10 uA reference at ``ibias``. The bias cell copies
it into the tail, switch, cascode, source and class-AB bias lines. The
cascode gates sit 0.16 V (P side) and 0.15 V (N side) beyond a replica's
gate voltage, set by poly resistors, to keep the summing sources and
mirror just saturated.

Layout
------

``layout/follower_amp.tcl`` draws the whole core in Magic from the kit's
device generators and wires it itself. The input pairs are common-centroid
with dummies, the nfet pair in a p-well inside deep n-well. Each 1:3 mirror
has its small device between two halves of the large one, and the summing
sources and the summing mirror are interdigitated. C1 and C2 sit side by
side, away from the input and bias lines. Every gate contact is drawn above
the diffusion, the short fingers of O2 and its replica (L = 0.26 um)
included. The core is 111.6 x 115.0 um (12,837 um2). ``signoff run
signoff/follower_core.toml`` checks its DRC, LVS and extraction, and its
supply current (331 uA at ff_hot) and offset (0.24 mV at ff_hot) as a
follower.

.. figure:: layout.png

   The drawn ``follower_amp`` core.

