* follower input-step charge with the output held

* The model bench puts the corner, the core and its probe copy above this
* line. follower_amp_probe is the core with gp and gn brought out as ports.

.options reltol=1e-4

* closed loop for the operating point of gp and gn at the step's start
vdd vdd 0 {vdd}
iref_c vdd ibias_c 10u
rref_c vdd ibias_c 10meg
vstart start 0 dc 0.3
xclosed start out_c out_c ibias_c vdd 0 gp_c gn_c follower_amp_probe

* Step the input as the step bench does, with the output, gp and gn held
* at the start. The held gates then take the pairs' current, including
* the charge that moves the tail nodes to the new common mode.
iref vdd ibias 10u
rref vdd ibias 10meg
cref vdd ibias 0.5p
vsrc source 0 pwl(0 0.3 50n 0.3 52n 1.3)
rsrc source in 10k
vout out 0 dc 0.3
bgp gp_dc 0 v = v(gp_c)
vgp gp gp_dc 0
bgn gn_dc 0 v = v(gn_c)
vgn gn gn_dc 0
xheld in out out ibias vdd 0 gp gn follower_amp_probe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save source in vgp#branch vgn#branch
tran 0.1n 400n 0 0.2n
let current = -(i(vgp) + i(vgn))
wrdata charge.data v(source) v(in) current
.endc

.end
