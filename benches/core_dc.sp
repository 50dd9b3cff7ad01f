* follower_amp core at a mid-rail input

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 10meg
cref vdd ibias 0.5p

* unity gain, input at mid-rail
vin in 0 dc {vdd/2}
xdut in out out ibias vdd 0 follower_amp
cload out 0 2p

.control
set num_threads=1
save vdd#branch in out
tran 10n 10u 0 50n

* average over the last microsecond
* Preset impossible values: a failed meas leaves the vector as it was.
let supply_current = 1
let out_level = -1
let in_level = -1
meas tran supply_current avg vdd#branch from=9u to=10u
meas tran out_level avg v(out) from=9u to=10u
meas tran in_level avg v(in) from=9u to=10u
if supply_current < 1
  let current_ua = -supply_current*1e6
  print current_ua
end
if out_level > -1 & in_level > -1
  let offset_mv = abs(out_level - in_level)*1000
  print offset_mv
end
.endc

.end
