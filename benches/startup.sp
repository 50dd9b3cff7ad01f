* follower start-up from a fast supply ramp

.include spice/follower.spice

* Supply and bias reference ramp up together in 1 us. The ramp is kept
* short so that a slow start shows after its end instead of hiding in it.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iref vdd ibias dc 10u pwl(0 0 1u 10u)
rref vdd ibias 10meg
cref vdd ibias 0.5p

* mid-rail input from the start
vsrc source 0 dc {vdd/2}
rsrc source in 10k

xdut in out ibias vdd 0 follower
cload out 0 2p

.control
set num_threads=1
save in out

* ramp from all nodes at zero, then 20 us of the final supply
tran 10n 21u 0 20n uic

* error against the 10 mV band
let error = abs(v(out) - v(in))
let last = length(time) - 1
let index = vector(length(time))
let outside = (error gt 0.01) * (time ge 1u)
let last_outside = vecmax(outside*index)

* Interpolate the band entry between the last sample outside the band and
* the next. No sample outside after the ramp means the output was already
* in the band when the ramp ended.
let settled = -1
if error[last] < 0.01
  if last_outside < 1
    let settled = 1u
  else
    let i = last_outside
    let above = error[i] - 0.01
    let below = 0.01 - error[i + 1]
    let settled = time[i] + (time[i + 1] - time[i])*above/(above + below)
  end
end

* time from the end of the ramp
if settled >= 1u
  let time_us = (settled - 1u)*1e6
  print time_us
end

* Print the time from the start of the ramp too, because the row reads 0
* when the output is already in the band as the ramp ends.
let outside_all = error gt 0.01
let last_any = vecmax(outside_all*index)
if error[last] < 0.01
  if last_any < last
    let j = last_any
    let above_all = error[j] - 0.01
    let below_all = 0.01 - error[j + 1]
    let from_start_us = (time[j] + (time[j + 1] - time[j])*above_all/(above_all + below_all))*1e6
    print from_start_us
  end
end
.endc

.end
