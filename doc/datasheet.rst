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

The figures come from ``signoff run signoff/follower.toml`` on the
schematic netlists with estimated wire loads, on the revision that carries
this page. Nothing has been drawn or extracted yet. Offset is the sigma of
30 mismatch samples at tt, and noise and quiescent current are at tt only.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - smallest GBW over the range (MHz)
     - at least 8
     - 13.8
     - 14.8
     - 11.4
     - 10.1
     - 8.3
   * - GBW spread over the range
     - at most 1.3
     - 1.27
     - 1.15
     - 1.56
     - 1.40
     - 1.62
   * - smallest phase margin (deg)
     - at least 55
     - 62.3
     - 60.9
     - 58.7
     - 67.6
     - 71.3
   * - smallest gain margin (dB)
     - at least 10
     - 10.9
     - 11.1
     - 10.2
     - 12.2
     - 12.4
   * - supply rejection at 500 kHz (dB)
     - at least 20
     - 35.8
     - 34.1
     - 35.9
     - 33.7
     - 33.0
   * - supply rejection at 10 kHz (dB)
     - at least 50 (stretch)
     - 68.4
     - 66.6
     - 46.2
     - 66.1
     - 40.0
   * - 0.3 V to 1.3 V step, settled to 1 mV (ns)
     - at most 500
     - 88
     - 95
     - 107
     - 100
     - 150
   * - largest error while following a ramp (mV)
     - at most 5
     - 0.67
     - 0.50
     - 4.2
     - 1.1
     - 6.9
   * - start-up after a 10 us supply ramp (us)
     - at most 5
     - 0
     - 0
     - 0
     - 0
     - 0

.. list-table::
   :header-rows: 1

   * - Parameter at tt
     - Limit
     - Value
   * - offset sigma at 0.2 V, mid-rail and VDD-0.2 V (mV)
     - at most 4
     - 2.35, 1.87, 1.31
   * - supply current at mid-rail, reference included (uA)
     - at most 500
     - 227
   * - output noise, 1 kHz to 10 MHz (uV rms)
     - at most 200 (stretch)
     - 160

The output noise is from ``.noise`` with the 10 kOhm source resistor made
noiseless. With it noisy the output noise rises by 40.7 uV rms in
quadrature, as 4kTR over that band predicts.

The GBW spread at ff_hot, sf_hot and fs_hot and the ramp error at fs_hot
miss their limits and are listed in ``signoff/pending``.

.. figure:: loop_vs_input.png

   Unity-gain frequency and phase margin of the loop gain against the input
   level, at the five corners.

.. figure:: step_tt.png

   Response to a 0.3 V to 1.3 V step at tt, and its error against the final
   value with the 1 mV band.

Both plots are written by ``make plots`` (``doc/plots.py``) from the runs of
the last sign-off.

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
