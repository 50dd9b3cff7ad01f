* output stage zero with both gates driven

.include spice/follower_amp.spice
.include spice/follower.spice

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 10meg
cref vdd ibias 0.5p

* whole follower at mid-rail, only for the gate levels
vsrc source 0 dc {vdd/2}
rsrc source in 10k
xdut in out ibias vdd 0 follower
cload out 0 2p

* Drive a lone output stage at the same gate levels, with its output held
* at mid-rail, and read the short-circuit current into the output.
vgp gp_drive 0 dc 1.0 ac 1
vgn gn_drive 0 dc 0.5 ac 1
vout out_held 0 dc {vdd/2}
xstage gp_drive gn_drive out_held vdd 0 follower_output

.control
set num_threads=1

* gate levels of the follower at rest
op
let level_p = v(xdut.xamp.gp)
let level_n = v(xdut.xamp.gn)
alter vgp dc = $&level_p
alter vgn dc = $&level_n

* Real part of the output current against its low-frequency value. It
* changes sign below 1 GHz only where a zero lies in the right half-plane.
ac dec 20 1k 1g
let current = i(vout)
let ratio = real(current)/real(current[0])
let lowest_ratio = vecmin(ratio)
let ratio_1g = ratio[length(ratio) - 1]
print lowest_ratio ratio_1g
.endc

.end
