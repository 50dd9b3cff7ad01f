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
GBW spread and the ramp error are open). Offset is the
sigma of 30 mismatch samples at tt, and noise and quiescent current are at
tt only.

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
     - 13.39
     - 14.41
     - 11.12
     - 9.88
     - 8.17
     - extracted
     - 8.67 (fs_hot)
   * - GBW spread over the range
     - at most 1.3
     - 1.28
     - 1.15
     - 1.58
     - 1.40
     - 1.64
     - extracted
     - 1.60 (fs_hot)
   * - smallest phase margin (deg)
     - at least 55
     - 62.8
     - 59.7
     - 61.5
     - 67.1
     - 74.7
     - extracted
     - 62.0 (ff_hot)
   * - smallest gain margin (dB)
     - at least 10
     - 10.56
     - 10.50
     - 10.17
     - 11.61
     - 11.86
     - extracted
     - 10.99 (ff_hot)
   * - supply rejection at 500 kHz (dB)
     - at least 20
     - 35.7
     - 34.0
     - 36.0
     - 33.6
     - 33.4
     - extracted
     - 33.7 (fs_hot)
   * - supply rejection at 10 kHz (dB)
     - at least 50 (stretch)
     - 68.4
     - 66.6
     - 46.9
     - 66.1
     - 40.9
     - extracted
     - 40.5 (fs_hot)
   * - 0.3 V to 1.3 V step, settled to 1 mV (ns)
     - at most 500
     - 95
     - 96
     - 90
     - 101
     - 137
     - extracted
     - 131 (fs_hot)
   * - model's settling time against the transistors' (%)
     - at most 15
     - 11.6
     - 6.7
     - 10.4
     - 0.2
     - 8.3
     - model and extracted
     - 14.1 (tt)
   * - largest error while following a ramp (mV)
     - at most 5
     - 0.67
     - 0.51
     - 3.73
     - 1.10
     - 6.07
     - extracted
     - 6.42 (fs_hot)
   * - start-up after a 1 us supply ramp (us)
     - at most 5
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - 0 (tt)
   * - smallest loop gain at 1 kHz (dB)
     - at least 50 (stretch, own)
     - 66.6
     - 80.7
     - 28.9
     - 57.8
     - 22.8
     - extracted
     - 22.6 (fs_hot)

.. list-table::
   :header-rows: 1

   * - Parameter at tt
     - Limit
     - Extracted
     - Schematic
   * - offset sigma at 0.2 V, mid-rail and VDD-0.2 V (mV)
     - at most 4
     - 3.00, 2.67, 2.24
     - 2.61, 2.24, 1.74
   * - supply current at mid-rail, reference included (uA)
     - at most 500
     - 227
     - 227
   * - largest error while following a ramp, typical row (mV)
     - at most 5
     - 0.67
     - 0.65
   * - output noise, 1 kHz to 10 MHz (uV rms)
     - at most 200 (stretch)
     - 160
     - 159
   * - noise of the 10 kOhm source resistor at the output (uV rms)
     - 39.9 to 41.5 (own)
     - 40.8
     - 40.6
   * - GBW spread over the range, typical row (the P switch fault's row)
     - at most 1.3 (own)
     - 1.28
     - 1.27

Over 200 fixed-seed mismatch samples at tt (``make offset-mc``) the
extracted core's offset sigma is 2.64, 2.38 and 1.93 mV, and the worst
sample is 8.3 mV.

The output noise is from ``.noise`` with the 10 kOhm source resistor made
noiseless. With it noisy the output noise rises by 40.8 uV rms in
quadrature, as 4kTR over that band predicts (40.7 uV).

The start-up row reads 0 us at every corner, because the output is within
10 mV of the input as the 1 us ramp ends. The bench also prints the time
from the start of the ramp: 0.75 us at tt and 0.84 us at ss_cold
(``signoff sim signoff/follower.toml startup``).

The GBW spread at ff_hot, sf_hot and fs_hot and the ramp error at fs_hot
miss their limits and are listed in ``signoff/pending``. The gain margin
at ff_hot and the GBW at fs_hot are met with thin margins (0.17 dB and
2%).

Range ends
----------

The loop bench also prints the GBW at both ends of the input range, on the
single-pair plateaus 0.1 V inside them and at its peak. The spread is the
peak over the smallest GBW, and where that lies at a range end it is the
peak over the plateau next to that end times that end's own loss. The
table gives these factors on the extracted core, with the schematic's in
parentheses.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak over P plateau (0.2 V)
     - Low-end loss (0.2 V to 0.1 V)
     - Peak over N plateau (VDD-0.2 V)
     - Top loss (VDD-0.2 V to VDD-0.1 V)
   * - tt
     - 1.07 (1.07)
     - 1.10 (1.10)
     - 1.09 (1.09)
     - 1.17 (1.17)
   * - ss_cold
     - 1.08 (1.07)
     - 1.02 (1.02)
     - 1.01 (1.01)
     - 1.09 (1.09)
   * - ff_hot
     - 1.10 (1.10)
     - 1.44 (1.42)
     - 1.20 (1.19)
     - 1.31 (1.30)
   * - sf_hot
     - 1.07 (1.07)
     - 1.14 (1.14)
     - 1.17 (1.18)
     - 1.20 (1.19)
   * - fs_hot
     - 1.07 (1.06)
     - 1.53 (1.51)
     - 1.20 (1.18)
     - 1.33 (1.32)

At the hot corners the range-end losses set the spread. The output device
on the near rail carries the idle current with 0.1 V across it and is 70
to 98 mV in triode at fs_hot and ff_hot (``doc/operating_points.rst``).
The design failures document gives the limit behind each factor and the
attempts made on them.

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
frequency doublet and the finite gain at fs_hot and ff_hot are kept. The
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
     - 84.1
     - 89.9
     - 99.2
     - 101.2
     - 126.1
   * - settling, transistors (ns)
     - 95.1
     - 96.4
     - 89.8
     - 101.4
     - 137.5
   * - Miller integrator at 1.3 V (MHz)
     - 17.5
     - 17.5
     - 15.3
     - 12.5
     - 11.6
   * - slew rate up, mid-rail (V/us)
     - 10.7
     - 11.6
     - 13.2
     - 9.3
     - 9.4
   * - slew time, 0.3 V to 1.3 V (ns)
     - 83
     - 85
     - 76
     - 83
     - 104
   * - gain error at 1.3 V (mV)
     - 0.08
     - 0.08
     - 2.69
     - 0.12
     - 6.58
   * - output within 1 mV of the input, DC (V)
     - 0.01 to 1.80
     - 0.00 to 1.62
     - 0.06 to 1.97
     - 0.01 to 1.62
     - 0.07 to 1.56
   * - output noise, 1 kHz to 10 MHz (uV rms)
     - 160
     - 123
     - 187
     - 183
     - 198

The model's noise integrates the same ``.noise`` density as the noise row,
and agrees with the bench's figure at tt to 0.02 uV. The model is low at
tt and ss_cold because it rises 0.12 V in the first 10 ns after the step,
where the transistors rise 0.25 V. The attempts that led to this model are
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
their tails over 80 mV of input, and the gain of the ring of switches and
mirrors stays at most 0.016, so it cannot latch. The ``handover`` and
``tails`` benches check both at every corner.

Biasing
-------

The block needs only the 10 uA reference at ``ibias``. The bias cell copies
it into the tail, switch, cascode, source and class-AB bias lines. The
cascode gates sit 0.2 V (P side) and 0.15 V (N side) beyond a replica's
gate voltage, set by poly resistors, to keep the summing sources and
mirror just saturated.

Layout
------

``layout/follower_amp.tcl`` draws the whole core in Magic from the kit's
device generators and wires it itself. The input pairs are common-centroid
with dummies, the nfet pair in a p-well inside deep n-well. Each 1:3 mirror
has its small device between two halves of the large one, and the summing
sources and the summing mirror are interdigitated. C1 and C2 sit side by
side, away from the input and bias lines. The core is
119.6 x 106.8 um (12,777 um2). ``signoff run signoff/follower_core.toml``
checks its DRC, LVS and extraction, and its supply current (287 uA at
ff_hot) and offset (1.75 mV at ff_hot) as a follower.

.. figure:: layout.png

   The drawn ``follower_amp`` core.

