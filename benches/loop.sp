* follower loop gain across the input range

.include spice/follower_amp.spice
.include spice/follower.spice

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 10meg
cref vdd ibias 0.5p

* input behind the source resistance
vsrc source 0 dc 0.9
rsrc source in 10k

* loop broken at inn by voltage injection
xdut in inn out ibias vdd 0 follower_amp
vinj inn out dc 0 ac 1
cload out 0 2p

.control
set num_threads=1
save out inn

* input levels in 20 mV steps
let supply = @vdd[dc]
let last = floor((supply*1000 - 200)/20 + 1e-6)
let k = 0

while k <= last
  let mv = 100 + 20*k
  let level = mv/1000
  alter vsrc dc = $&level
  ac dec 20 1k 10g

  set wr_singlescale
  set wr_vecnames
  let loopgain = -v(out)/v(inn)
  if mv < 1000
    wrdata loop_0{$&mv}.data loopgain
  else
    wrdata loop_{$&mv}.data loopgain
  end

  * Go back to the constants plot before the counter moves: each ac run
  * makes a new current plot, where a let would shadow the counter.
  setplot const
  destroy all
  let k = k + 1
end
.endc

.end
