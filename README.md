# Rail-to-rail unity-gain buffer

This IP is a rail-to-rail input and output unity-gain buffer in SKY130 for an
industrial sensor-interface chip. It drives the 2 pF sampling capacitor of a
SAR ADC from a slow sensor node, and its gain-bandwidth stays nearly constant
from 0.1 V above ground to 0.1 V below VDD (a spread of at most 1.293 over
the five corners, against a limit of 1.3).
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
extracted column is from `signoff run signoff/follower.toml`, which runs
every row on the netlist that Magic extracts from the drawn `follower_amp`
core. The schematic column is from `signoff sim signoff/follower.toml ...
--schematic` on the leaf netlists, without wire loads (`make sizing` with
every row, point `leaves`, and the model bench alone). Both are runs of
this revision. `doc/datasheet.rst` gives every corner, and the factors of
the spread at each range end.

The spread is the largest over the smallest unity-gain frequency of the
follower's loop gain, measured at inputs 20 mV apart from 0.1 V to
VDD-0.1 V at each corner. It is met at every corner, with the least margin
at fs_hot (1.293). Over 0.2 V to VDD-0.2 V it is at most 1.276, and at
ff_hot and fs_hot the last 100 mV at each rail cost 1.07 of it.

| Row | Limit | Extracted | Schematic | Status |
|---|---|---|---|---|
| gain-bandwidth | at least 8 MHz | 8.43 MHz, fs_hot | 8.86 MHz, fs_hot | met |
| phase margin | at least 55 deg | 68.1 deg, ss_cold | 71.1 deg, ss_cold | met |
| gain-bandwidth spread | at most 1.3 | 1.293, fs_hot | 1.278, ss_cold | met |
| gain margin | at least 10 dB | 11.4 dB, ss_cold | 12.5 dB, ss_cold | met |
| supply rejection, 500 kHz | at least 20 dB | 31.7 dB, sf_hot | 32.3 dB, sf_hot | met |
| offset sigma, 0.2 V / mid / VDD-0.2 V, 30 samples | at most 4 mV | 2.43 / 1.89 / 1.59 mV, tt | 2.57 / 2.07 / 1.56 mV, tt | met |
| settling, 0.3 V to 1.3 V to 1 mV | at most 500 ns | 169 ns, fs_hot | 162 ns, fs_hot | met |
| quiescent current | at most 500 uA | 247 uA, tt | 247 uA, tt | met |
| following a ramp, typical | at most 5 mV | 0.61 mV, tt | 0.59 mV, tt | met |
| following a ramp | at most 5 mV | 3.43 mV, fs_hot | 3.20 mV, fs_hot | met |
| start-up after a 1 us supply ramp | at most 5 us | 0.017 us, fs_hot | 0.014 us, fs_hot | met |
| supply rejection, 10 kHz (stretch) | at least 50 dB | 52.1 dB, fs_hot | 50.9 dB, fs_hot | met |
| output noise, 1 kHz to 10 MHz (stretch) | at most 200 uV | 161 uV, tt | 161 uV, tt | met |
| model settling time against the transistors' | at most 15% | 4.8%, ss_cold | 5.4%, ss_cold | met |

Rows of the project's own:

| Row | Limit | Figure | Netlist | Status |
|---|---|---|---|---|
| gain-bandwidth spread, typical corner | at most 1.3 | 1.263, tt | extracted | met |
| gain-bandwidth spread, slow-pfet corners | at most 1.3 | 1.276, ss_cold (1.212 at sf_hot) | extracted | met |
| smallest loop gain at 1 kHz (stretch) | at least 50 dB | 34.8 dB, fs_hot | extracted | missed |
| source resistor noise against 4kTR | 39.9 to 41.5 uV | 38.8 uV, tt | extracted | open |
| hand-over ring gain | at most 0.1 | 0.011, ss_cold | schematic | met |
| hand-over hysteresis | at most 1 mV | 0 mV | schematic | met |
| hand-over overlap, 5 mV grid | at least 80 mV | 95 mV, ss_cold | schematic | met |
| largest tail current | at most 52.8 uA | 45.5 uA, ff_hot | schematic | met |
| tail currents after a 10 us supply ramp | at most 5% | 0.002%, ff_hot | schematic | met |
| output stage zero, real part ratio | at least 0 | 0.64, ss_cold | schematic | met |
| core supply current | at most 500 uA | 331 uA, ff_hot | extracted | met |
| core offset, mid-rail | at most 5 mV | 0.24 mV, ff_hot | extracted | met |
| core area | at most 20,000 um2 | 12,837 um2 | layout | met |

The start-up row counts from the end of the 1 us ramp, and the output is
within 10 mV of the input at most 17 ns later. At tt it settles 1.00 us
after the start of the ramp. Over 200 mismatch samples at tt the offset
sigma is 2.71, 2.14 and 1.71 mV (`runs/offset_mc.txt`). The model row
compares the error-budget model's settling time with the transistors' on the
extracted core at every corner. Open rows are listed in `signoff/pending`.
The sizing comes from a local search over 16 to 20 sizes at once (`make
sizing-search`), after 285 points of one- and two-size sweeps had left
the spread at 1.35 at the fast-pfet hot corners. Every point is kept in
`runs/sizing.txt`, and `doc/failures.rst` gives both. The search traded
the margins of the ss_cold crossing with res and cap low (52.7 deg and
9.5 dB extracted, listed in `signoff/pending`) and some DC accuracy at
fs_hot (2.3 mV of systematic offset) for the spread. The source
resistor's noise row reads low because the follower's closed loop is
1.4 dB down at 10 MHz, which the bench's own 4kTR through that loop
confirms within 0.02%.

Two circuit faults are planted by `signoff run`, each a patch applied to a
copy of the schematic and the layout script. The P switch's gate wired to
tailp must fail the spread at the typical corner, a row of the project's
own. It is caught with a spread of 1.63 at tt, against 1.263 without it.
Miller capacitors drawn at twice their area must fail the GBW, and are
caught at every corner (4.41 to 6.35 MHz).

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
build does), and `make layout-png` redraws `doc/layout.png`. `make plots`
redraws the datasheet plots from the last sign-off runs.

These runs are outside CI:

- `make sizing` writes each size set of `tools/sizing.toml` into a copy of
  the leaves, runs the loop, follow and op_table benches on it (every row
  with `SIZING_FLAGS=--every-row`) and appends a line a point to
  `runs/sizing.txt`. `POINTS` names the points or sweeps to run.
- `make sizing-search SEARCH=hot2` runs one local search of
  `tools/sizing_search.toml`: rounds of seeded moves of several sizes at
  once from a point of the sizing table, each point a `make sizing` point
  in `runs/sizing.txt`.
- `make op-table` writes `doc/operating_points.rst`, the current and
  saturation margin of every signal-path device at three inputs and five
  corners.
- `make crossings` runs every bench of both configurations once at three
  crossing corners and keeps the figures in `runs/crossings.txt`.
- `make offset-mc` runs the offset bench for 200 fixed-seed mismatch samples
  at tt and writes the sigma and the worst sample to `runs/offset_mc.txt`.
- `make model-report` runs the model bench at every corner and writes the
  model's whole error budget (offset, gain error, supply rejection, slew,
  swing and noise) to `runs/model_budget.txt`.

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
| `layout/` | the Magic script that draws `follower_amp`, its make rules and the plot of the layout |
| `benches/` | one ngspice deck for each bench, and in `benches/model/` the model's block decks |
| `measure/` | settling and loop-gain measurement code used by the benches |
| `model/` | the error-budget model, its bench and its report |
| `signoff/` | the sign-off configurations (`follower.toml` on the extracted core, `follower_schematic.toml` with the benches that probe devices, `follower_core.toml` with DRC, LVS, extraction and area), the locked rows and the pending list |
| `tools/` | the sizing sweeps and local searches with their tables, and the crossing-corner and offset Monte Carlo runs |
| `tests/` | tests of the measurement code, with their cases, and the planted faults |
| `doc/` | datasheet, design review, design failures and plots |
