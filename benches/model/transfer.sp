* follower closed-loop transfer and its output-stage gates at mid-rail

* The model bench puts the corner, the core and its probe copy above this
* line. follower_amp_probe is the core with gp and gn brought out as ports.

.options reltol=1e-4

vdd vdd 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 10meg
vin in 0 dc {vdd/2}
xclosed in out out ibias vdd 0 gp gn follower_amp_probe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

* Output-stage gates at mid-rail, for the held copies of the slew deck
op
let gate_p = v(gp)
let gate_n = v(gn)
echo .param gate_p=$&gate_p gate_n=$&gate_n > gates.spice
setplot const

* closed-loop transfer from rail to rail
dc vin 0 $&supply 0.01
wrdata transfer.data v(out)
.endc

.end
