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

* Preset impossible values: a failed meas leaves the vector as it was.
let error_max = -1
let error_time = -1
let error_in = -1
meas tran error_max max error from=5u to=85u
if error_max >= 0
  let error_mv = error_max*1000
  print error_mv
end

* input level at the largest error
meas tran error_time max_at error from=5u to=85u

* Read v(in) only at a time inside the window: max_at over a window that
* holds no point gives 0 and reports no failure. Read it just before the
* last point when the error peaks there, because find at the last point
* fails as out of interval.
let error_read = error_time
if error_time >= 84.99e-6
  let error_read = 84.99e-6
end
if error_time >= 5e-6
  meas tran error_in find v(in) at=$&error_read
  if error_in >= 0
    let error_at_mv = error_in*1000
    print error_at_mv
  end
end
.endc

.end
