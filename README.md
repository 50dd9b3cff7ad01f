# Rail-to-rail unity-gain buffer

This IP is a rail-to-rail input and output unity-gain buffer in SKY130 for an
industrial sensor-interface chip. It drives the 2 pF sampling capacitor of a
SAR ADC from a slow sensor node, and its gain-bandwidth stays nearly constant
from 0.1 V above ground to 0.1 V below VDD (a spread of at most 1.27 at the
typical and slow-pfet corners and 1.36 at the fast-pfet hot corners).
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
VDD-0.1 V at each corner. It is met at tt, ss_cold and sf_hot and missed at
ff_hot and fs_hot. Over 0.2 V to VDD-0.2 V it is at most 1.25 at every
corner, so the last 100 mV at each rail cost up to 1.14 of it.

| Row | Limit | Extracted | Schematic | Status |
|---|---|---|---|---|
| gain-bandwidth | at least 8 MHz | 8.39 MHz, fs_hot | 8.86 MHz, fs_hot | met |
| phase margin | at least 55 deg | 75.3 deg, ss_cold | 76.6 deg, ff_hot | met |
| gain-bandwidth spread | at most 1.3 | 1.355, ff_hot | 1.345, ff_hot | open (1.241 at tt, 1.235 at ss_cold, 1.269 at sf_hot) |
| gain margin | at least 10 dB | 11.3 dB, ss_cold | 11.8 dB, fs_hot | met |
| supply rejection, 500 kHz | at least 20 dB | 31.7 dB, sf_hot | 32.3 dB, sf_hot | met |
| offset sigma, 0.2 V / mid / VDD-0.2 V, 30 samples | at most 4 mV | 2.47 / 2.19 / 1.73 mV, tt | 2.72 / 2.22 / 1.65 mV, tt | met |
| settling, 0.3 V to 1.3 V to 1 mV | at most 500 ns | 173 ns, fs_hot | 166 ns, fs_hot | met |
| quiescent current | at most 500 uA | 244 uA, tt | 244 uA, tt | met |
| following a ramp, typical | at most 5 mV | 0.59 mV, tt | 0.57 mV, tt | met |
| following a ramp | at most 5 mV | 2.02 mV, fs_hot | 1.81 mV, fs_hot | met |
| start-up after a 1 us supply ramp | at most 5 us | 0.013 us, fs_hot | 0.010 us, fs_hot | met |
| supply rejection, 10 kHz (stretch) | at least 50 dB | 54.3 dB, fs_hot | 53.0 dB, fs_hot | met |
| output noise, 1 kHz to 10 MHz (stretch) | at most 200 uV | 159 uV, tt | 159 uV, tt | met |
| model settling time against the transistors' | at most 15% | 3.4%, fs_hot | 3.0%, fs_hot | met |

Rows of the project's own:

| Row | Limit | Figure | Netlist | Status |
|---|---|---|---|---|
| gain-bandwidth spread, typical corner | at most 1.3 | 1.241, tt | extracted | met |
| gain-bandwidth spread, slow-pfet corners | at most 1.3 | 1.269, sf_hot (1.235 at ss_cold) | extracted | met |
| smallest loop gain at 1 kHz (stretch) | at least 50 dB | 36.1 dB, fs_hot | extracted | missed |
| source resistor noise against 4kTR | 39.9 to 41.5 uV | 38.5 uV, tt | extracted | open |
| hand-over ring gain | at most 0.1 | 0.013, ss_cold | schematic | met |
| hand-over hysteresis | at most 1 mV | 0 mV | schematic | met |
| hand-over overlap, 5 mV grid | at least 80 mV | 85 mV, ss_cold | schematic | met |
| largest tail current | at most 52.8 uA | 45.5 uA, ff_hot | schematic | met |
| tail currents after a 10 us supply ramp | at most 5% | 0.002%, ff_hot | schematic | met |
| output stage zero, real part ratio | at least 0 | 0.67, ss_cold | schematic | met |
| core supply current | at most 500 uA | 330 uA, ff_hot | extracted | met |
| core offset, mid-rail | at most 5 mV | 0.35 mV, ff_hot | extracted | met |
| core area | at most 20,000 um2 | 12,321 um2 | layout | met |

The start-up row counts from the end of the 1 us ramp, and the output is
within 10 mV of the input at most 13 ns later. At tt it settles 1.00 us
after the start of the ramp. Over 200 mismatch samples at tt the offset
sigma is 2.64, 2.23 and 1.72 mV (`runs/offset_mc.txt`). The model row
compares the error-budget model's settling time with the transistors' on the
extracted core at every corner. Open rows are listed in `signoff/pending`.
The spread row stays open after the sweeps that `doc/failures.rst` records
(285 points of `make sizing`, kept in `runs/sizing.txt`), which also give
the levers behind each end's loss at the fast-pfet hot corners. The source
resistor's noise row reads low because the centred follower's closed loop is
1.4 dB down at 10 MHz.

Two circuit faults are planted by `signoff run`, each a patch applied to a
copy of the schematic and the layout script. The P switch's gate wired to
tailp must fail the spread at the typical corner, a row of the project's
own that the design meets (the locked spread row already fails at the hot
corners, where a catch cannot be counted). It is caught with a spread of
1.72 at tt. Miller capacitors drawn at twice their area must fail the GBW,
and are caught at every corner (4.40 to 6.44 MHz).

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
| `tools/` | the sizing sweeps with their table, and the crossing-corner and offset Monte Carlo runs |
| `tests/` | tests of the measurement code, with their cases, and the planted faults |
| `doc/` | datasheet, design review, design failures and plots |
