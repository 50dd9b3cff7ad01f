# Rail-to-rail unity-gain buffer

This IP is a rail-to-rail input and output unity-gain buffer in SKY130 for an
industrial sensor-interface chip. It drives the 2 pF sampling capacitor of a
SAR ADC from a slow sensor node, and its gain-bandwidth stays nearly constant
from 0.1 V above ground to 0.1 V below VDD. Complementary lvt input pairs use
constant-gm equalization by current switches and 1:3 mirrors, a
complementary folded cascode sums their currents, and a floating class-AB
control drives a class-AB output stage compensated by Miller capacitors with
nulling resistors.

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

Worst figure over the corners tt, ss_cold, ff_hot, sf_hot and fs_hot, from
`signoff run signoff/follower.toml` on the schematic netlists of this
revision (no layout is drawn yet). `doc/datasheet.rst` gives every corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain-bandwidth | at least 8 MHz | 8.3 MHz | fs_hot | met |
| phase margin | at least 55 deg | 58.7 deg | ff_hot | met |
| gain-bandwidth spread | at most 1.3 | 1.62 | fs_hot | open (1.27 at tt) |
| gain margin | at least 10 dB | 10.2 dB | ff_hot | met |
| supply rejection, 500 kHz | at least 20 dB | 33.0 dB | fs_hot | met |
| offset sigma, 0.2 V / mid / VDD-0.2 V | at most 4 mV | 2.35 / 1.87 / 1.31 mV | tt | met |
| settling, 0.3 V to 1.3 V to 1 mV | at most 500 ns | 150 ns | fs_hot | met |
| quiescent current | at most 500 uA | 227 uA | tt | met |
| following a ramp, typical | at most 5 mV | 0.67 mV | tt | met |
| following a ramp | at most 5 mV | 6.9 mV | fs_hot | open |
| start-up | at most 5 us | 0 us | all | met |
| supply rejection, 10 kHz (stretch) | at least 50 dB | 40.0 dB | fs_hot | missed |
| output noise, 1 kHz to 10 MHz (stretch) | at most 200 uV | 160 uV | tt | met |
| model against transistors | at most 15% | | | not built |

Open rows and parts not built yet (the error-budget model, the layout and the
planted faults) are listed in `signoff/pending`.

## Commands

Build the netlists and sign off the design (the main job):

    make signoff

Run the tests, which are the measurement-code tests and the sign-off of every
configuration in `signoff/`:

    make test

`make plots` redraws the datasheet plots from the last sign-off runs.

These runs are outside CI:

- `make op-table` writes `doc/operating_points.rst`, the current and
  saturation margin of every signal-path device at three inputs and five
  corners.
- `make crossings` runs every bench of both configurations once at three
  crossing corners and keeps the figures in `runs/crossings.txt`.
- `make offset-mc` runs the offset bench for 200 fixed-seed mismatch samples
  at tt and writes the sigma and the worst sample to `runs/offset_mc.txt`.

## Tools

The project needs ngspice, xschem, the SKY130 PDK under `$PDK_ROOT`, Python 3
with numpy, pytest and matplotlib, and the sign-off command `signoff`. The
last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, and SIGNOFF FAIL means that something else failed.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the four leaf cells as xschem schematics |
| `spice/` | `follower_amp` with estimated wire loads, and `follower` |
| `benches/` | one ngspice deck for each bench |
| `measure/` | settling and loop-gain measurement code used by the benches |
| `signoff/` | the sign-off configurations (`follower_schematic.toml` holds the benches that probe devices), the locked rows and the pending list |
| `tools/` | the crossing-corner and offset Monte Carlo runs |
| `tests/` | tests of the measurement code, with their cases |
| `doc/` | datasheet, design review, design failures and plots |
