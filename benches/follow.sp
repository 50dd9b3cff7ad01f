* follower tracking over the input range

.include spice/follower.spice

* Tighten the tolerance: the default lets a node sit 1.7 mV off at 1.7 V,
* which is a third of the error limit.
.options reltol=1e-4

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 10meg
cref vdd ibias 0.5p

* hold 5 us, ramp up and down in 40 us each
vsrc source 0 pwl(0 0.1 5u 0.1 45u {vdd-0.1} 85u 0.1)
rsrc source in 10k

xdut in out ibias vdd 0 follower
cload out 0 2p

.control
set num_threads=1
save in out
tran 10n 85u 0 20n

* largest error over both ramps
let error = abs(v(out) - v(in))

* Preset an impossible value: a failed meas leaves the vector as it was.
let error_max = -1
meas tran error_max max error from=5u to=85u
if error_max >= 0
  let error_mv = error_max*1000
  print error_mv
end
.endc

.end
