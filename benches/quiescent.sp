* follower quiescent supply current

.include spice/follower.spice

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 10meg
cref vdd ibias 0.5p

* mid-rail input behind the source resistance
vsrc source 0 dc {vdd/2}
rsrc source in 10k

xdut in out ibias vdd 0 follower
cload out 0 2p

.control
set num_threads=1
save vdd#branch
tran 10n 20u 0 50n

* average over the last 2 us
* Preset an impossible value: a failed meas leaves the vector as it was.
let supply_current = 1
meas tran supply_current avg vdd#branch from=18u to=20u
if supply_current < 1
  let current_ua = -supply_current*1e6
  print current_ua
end
.endc

.end
