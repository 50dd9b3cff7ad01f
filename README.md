# Rail-to-rail unity-gain buffer

This IP is a rail-to-rail input and output unity-gain buffer in SKY130 for an
industrial sensor-interface chip. It drives the 2 pF sampling capacitor of a
SAR ADC from a slow sensor node, and its gain-bandwidth stays nearly constant
from 0.1 V above ground to 0.1 V below VDD (a spread of at most 1.287 on the
extracted core over the five corners and over 30 points of process, supply
and temperature, against a limit of 1.3).
Complementary lvt input pairs use constant-gm equalization by current
switches and 1:3 mirrors, a complementary folded cascode sums their
currents, and a floating class-AB control drives a class-AB output stage
compensated by Miller capacitors with nulling resistors.

```
 ibias --> [follower_bias] -- tail, switch, cascode, source and floating biases --+
                                                                                  |
 in ---> [follower_input] --dn1,dn2,dp1,dp2--> [follower_summing] --gp,gn--> [follower_output] --+--> out
         N and P lvt pairs        4 currents    folded cascode,      2 gates    O1, O2,          |   2 pF
    +--> 2 switches, 1:3 mirrors                floating class-AB              C1+R1, C2+R2     |
    |                                                                                            |
    +-- inn ------------------------------- follower (ties inn to out) -------------------------+
```

## Results

Worst figure over the corners tt, ss_cold, ff_hot, sf_hot and fs_hot. The
extracted column is from `signoff run signoff/follower.toml` on this
revision, which runs every row on the netlist that Magic extracts from the
drawn `follower_amp` core. The schematic column is from point L3 of
`make sizing` on the leaf netlists, without wire loads (the last line of
`runs/sizing.txt` that starts with `L3`, run with `SIZING_FLAGS="--every-row
--grid --mismatch-samples 10 --offset-samples 30"`). The
[datasheet](doc/datasheet.rst) gives every corner in its Performance
section, and the factors of the spread at each range end in Range ends.

The spread is the largest over the smallest unity-gain frequency of the
follower's loop gain, measured at inputs 20 mV apart from 0.1 V to
VDD-0.1 V at each corner. It is met at every corner, with the least margin
at ff_hot (1.287), and at fs_hot it is 1.280. Over 0.2 V to VDD-0.2 V it
is 1.170 at ff_hot and 1.163 at fs_hot, so the last 100 mV at each rail set
the spread there.

| Row | Limit | Extracted | Schematic | Status |
|---|---|---|---|---|
| gain-bandwidth | at least 8 MHz | 8.32 MHz, fs_hot | 8.79 MHz, fs_hot | met |
| phase margin | at least 55 deg | 63.1 deg, ss_cold | 66.2 deg, ss_cold | met |
| gain-bandwidth spread | at most 1.3 | 1.287, ff_hot | 1.286, ff_hot | met |
| gain margin | at least 10 dB | 13.6 dB, ss_cold | 15.1 dB, ff_hot | met |
| supply rejection, 500 kHz | at least 20 dB | 32.0 dB, sf_hot | 32.5 dB, sf_hot | met |
| offset sigma, 0.2 V / mid / VDD-0.2 V, 30 samples | at most 4 mV | 3.17 / 2.84 / 2.81 mV, tt | 2.93 / 2.35 / 1.87 mV, tt | met |
| settling, 0.3 V to 1.3 V to 1 mV | at most 500 ns | 166 ns, fs_hot | 158 ns, fs_hot | met |
| quiescent current | at most 500 uA | 250 uA, tt | 250 uA, tt | met |
| following a ramp (0.1 V to VDD-0.1 V and back, 40 us each way), typical | at most 5 mV | 0.67 mV, tt | 0.65 mV, tt | met |
| following a ramp (0.1 V to VDD-0.1 V and back, 40 us each way) | at most 5 mV | 2.43 mV, fs_hot | 2.20 mV, fs_hot | met |
| start-up after a 1 us supply ramp | at most 5 us | 0.010 us, fs_hot | 0.009 us, fs_hot | met |
| supply rejection, 10 kHz (stretch) | at least 50 dB | 49.9 dB, fs_hot | 48.9 dB, fs_hot | missed |
| output noise, 1 kHz to 10 MHz (stretch) | at most 200 uV | 160 uV, tt | 160 uV, tt | met |
| model settling time against the transistors' | at most 15% | 4.9%, tt | 3.9%, fs_hot | met |

Rows of the project's own:

| Row | Limit | Figure | Netlist | Status |
|---|---|---|---|---|
| gain-bandwidth spread, typical corner | at most 1.3 | 1.186, tt | extracted | met |
| gain-bandwidth spread, slow-pfet corners | at most 1.3 | 1.229, sf_hot (1.143 at ss_cold) | extracted | met |
| gain-bandwidth spread at -40 C, fast-pfet corners | at most 1.3 | 1.258, fs_hot at -40 C (1.231 at ff_hot at -40 C) | extracted | met |
| gain-bandwidth spread, each of 10 mismatch samples at fs_hot | at most 1.3 | 1.324 (1.244 to 1.324, 3 samples above 1.3) | extracted | open |
| gain-bandwidth, each of 10 mismatch samples at fs_hot | at least 8 MHz | 8.03 MHz (8.03 to 8.66 MHz) | extracted | met |
| smallest loop gain at 1 kHz (stretch) | at least 50 dB | 35.4 dB, fs_hot | extracted | missed |
| source resistor noise against its 4kTR through the measured closed loop | at most 2% | 0.011%, tt | extracted | met |
| hand-over ring gain | at most 0.1 | 0.0099, ss_cold | schematic | met |
| hand-over hysteresis | at most 1 mV | 0 mV | schematic | met |
| hand-over overlap, 5 mV grid | at least 80 mV | 95 mV, ss_cold | schematic | met |
| largest tail current | at most 52.8 uA | 48.4 uA, ff_hot | schematic | met |
| tail currents after a 10 us supply ramp | at most 5% | 0.002%, fs_hot | schematic | met |
| output stage zero, real part ratio | at least 0 | 0.43, ss_cold | schematic | met |
| core supply current | at most 500 uA | 315 uA, ff_hot | extracted | met |
| core offset, mid-rail | at most 5 mV | 0.56 mV, ff_hot | extracted | met |
| core area | at most 20,000 um2 | 14,209 um2 | layout | met |

The schematic rows are from `signoff run signoff/follower_schematic.toml`,
and the core rows from `signoff run signoff/follower_core.toml`, which also
finds the core DRC clean and its LVS matched. Both runs of this revision
end in SIGNOFF PASS. The run of `signoff/follower.toml` ends in SIGNOFF
OPEN, because the spread under mismatch (`gbw_spread_mismatch`) fails and
is listed in `signoff/pending`. Every other row of it is met, and both of
its planted faults are caught.

These items are open and listed in `signoff/pending`:

- The spread under mismatch at fs_hot, where 3 of 10 samples exceed 1.3
  (1.324 at worst extracted, 1.332 on the schematic). The datasheet's
  section "Spread between the corners and under mismatch" also gives the
  spread under mismatch at ff_hot.
- The stretch rows of the loop gain at 1 kHz (35.4 dB at fs_hot) and of
  the 10 kHz supply rejection (49.9 dB at fs_hot), both set by the P
  summing stack in triode at the fast-pfet hot corners.
- Three crossing corners of `make crossings` (`runs/crossings.txt`). At ss,
  -40 C with res and cap low the phase and gain margins are 49.0 deg and
  9.53 dB extracted. At ff, 105 C and 1.98 V with res and cap high the
  spread is 1.317. At ff, 105 C and 1.62 V the two stretch rows read
  47.2 dB and 39.5 dB.
- The chopped version, which is not built. Its locked rows are copied in
  `signoff/follower_chopped.limits.toml`. It needs about 61 dB of loop gain
  at mid-rail at fs_hot, where this core has 49.0 dB.

The spread is met at the 30 points of process, supply and temperature at
which `make pvt` runs the loop bench. The worst spread over them is 1.286
on the schematic and 1.287 extracted, both at ff with 1.98 V and 105 C
(`runs/pvt.txt`). It is not met at every point between them. At 1.98 V
and 105 C it exceeds 1.3 at ff with res and cap typical, and at fs with
res and cap high.

The start-up row counts from the end of the 1 us ramp, and the output is
within 10 mV of the input at most 10 ns later (fs_hot). At tt it is there
0.84 us after the start of the ramp, before the ramp ends, so the row
reads 0. Over 200 mismatch samples at tt the offset sigma is 3.03, 2.50
and 2.27 mV (`runs/offset_mc.txt`). The model row compares the
error-budget model's settling time with the transistors' on the extracted
core at every corner. The source resistor's noise row compares the
resistor's share of the output noise (38.98 uV at tt) with its 4kTR
integrated through the closed loop that the same run measures (38.99 uV).

The sizing is point L3 of `tools/sizing.toml`. The random local searches
hot to hot4 of `make sizing-search` had met the spread at the five corners
(point hot2.r8c4), but not at -40 C on the fast-pfet corners nor under
mismatch. The linear searches lin to lin3 then took the worst points of
the PVT grid and the worst mismatch sample at fs_hot as targets, and
search lin3 gave L3. Every point is kept in `runs/sizing.txt`, and the
[design failures](doc/failures.rst) document gives the history in
"Searches for the grid and the samples". The searches traded the margins
of the ss_cold crossing with res and cap low, whose phase margin fell from
52.7 deg on point hot2.r8c4 to 49.0 deg on L3, extracted. Longer nulling
resistors or larger Miller capacitors (sweep cross) buy 2.1 to 5.6 deg
there on the schematic, but raise the spread at ff_hot to 1.29 to 1.30 and
the worst mismatch sample to 1.33 to 1.36, or take the GBW at fs_hot to
8.1 MHz, so the crossing stays listed.

Two circuit faults are planted by `signoff run`, each a patch applied to a
copy of the project: the schematic, and the layout script where the slip
is in a net (the layout takes its sizes from the schematic). The P switch's gate wired to
tailp must fail the spread at the typical corner, a row of the project's
own. It is caught with a spread of 1.59 at tt, against 1.186 without it.
Miller capacitors drawn at twice their area must fail the GBW, and are
caught at every corner (4.42 to 6.36 MHz).

The design has no logic, so no OpenROAD flow and no Icarus reset test
apply to it.

![follower_amp layout](doc/layout.png)

## Commands

Build the netlists and sign off the design (the main job):

    make signoff

Run the tests, which are the measurement-code tests and the sign-off of every
configuration in `signoff/`:

    make test

`make layout` draws the core into `build/layout/follower_amp.gds` (every
build does), taking every device size from the leaf netlists
(`layout/sizes.py`), so the drawn core follows the leaves. `make
layout-png` redraws `doc/layout.png`. `make plots` redraws the datasheet
plots from the last sign-off runs and the spread plot from `runs/pvt.txt`.

These runs are outside CI:

- `make sizing` writes each size set of `tools/sizing.toml` into a copy of
  the leaves, runs the loop, follow and op_table benches on it, with the
  hand-over and model benches at ss_cold, and appends a line a point to
  `runs/sizing.txt`. `POINTS` names the points or sweeps to run.
  `SIZING_FLAGS` adds benches: `--every-row` runs the benches of every
  row, `--grid` runs the loop at the 30 points of the PVT grid,
  `--mismatch-samples N` runs the loop at fs_hot with N mismatch samples,
  and `--offset-samples N` runs the offset bench at tt with N samples.
- `make sizing-search SEARCH=lin3` runs one search of
  `tools/sizing_search.toml` from a point of the sizing table, each point a
  `make sizing` point in `runs/sizing.txt`. A random search moves a few
  sizes at once from the best point so far. A linear search
  (`method = "linear"`) moves every size once a round, fits the change of
  each target's miss, and tries the move that minimises the largest
  predicted miss. A target can carry a `weight`.
- `make pvt` runs the loop bench at 30 points of process (tt, ss, ff, sf,
  fs), temperature (-40, 27 and 105 C) and supply (1.62 V with res and cap
  high, 1.98 V with them low), on the schematic and on the extracted core,
  and writes `runs/pvt.txt` with the worst points at the top.
- `make op-table` writes the operating-point tables of the signal path
  (`doc/operating_points.rst`), the current and saturation margin of every
  signal-path device at three inputs and five corners.
- `make crossings` runs every bench of both configurations once at three
  crossing corners and keeps the figures in `runs/crossings.txt`.
- `make offset-mc` runs the offset bench for 200 fixed-seed mismatch samples
  at tt and writes the sigma and the worst sample to `runs/offset_mc.txt`.
- `make model-report` runs the model bench at every corner and writes the
  model's whole error budget (offset, gain error, supply rejection, slew,
  swing and noise) to `runs/model_budget.txt`.
- `make loop-fine` runs the loop bench at ss_cold and ff_hot on the 20 mV
  grid and on a 5 mV grid, and keeps both in `runs/loop_fine.txt`.

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout, the SKY130 PDK
under `$PDK_ROOT`, Python 3
with numpy, pytest and matplotlib, and the sign-off command `signoff`. The
last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, and SIGNOFF FAIL means that something else failed.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the four leaf cells as xschem schematics |
| `spice/` | `follower_amp` from the four leaves, and `follower` |
| `layout/` | the Magic script that draws `follower_amp`, the reader of its device sizes from the leaf netlists, its make rules and the plot of the layout |
| `benches/` | one ngspice deck for each bench, and in `benches/model/` the model's block decks |
| `measure/` | settling and loop-gain measurement code used by the benches |
| `model/` | the error-budget model, its bench and its report |
| `signoff/` | the sign-off configurations (`follower.toml` on the extracted core, `follower_schematic.toml` with the benches that probe devices, `follower_core.toml` with DRC, LVS, extraction and area), the locked rows, the locked rows of the chopped version (`follower_chopped.limits.toml`) and the pending list |
| `tools/` | the sizing sweeps and local searches with their tables, and the PVT grid, crossing-corner and offset Monte Carlo runs |
| `tests/` | tests of the measurement code, with their cases, and the planted faults |
| `doc/` | datasheet, design review, design failures, operating-point tables and plots |
