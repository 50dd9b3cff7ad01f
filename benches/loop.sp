* follower loop gain across the input range

.include spice/follower.spice

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 10meg
cref vdd ibias 0.5p

* input behind the source resistance
vsrc source 0 dc 0.9
rsrc source in 10k

* Carry the grid step into the control block on a dummy source, so that
* a finer sweep can be run with --at loop_step_mv=5.
.param loop_step_mv=20
vstep step 0 {loop_step_mv}

* loop broken at inn by voltage injection
xdut in inn out ibias vdd 0 follower_amp
vinj inn out dc 0 ac 1
cload out 0 2p

.control
set num_threads=1
save out inn

* input levels, 20 mV apart unless a finer step is asked for
let supply = @vdd[dc]
let step_mv = @vstep[dc]
let last = floor((supply*1000 - 200)/step_mv + 1e-6)
let k = 0

while k <= last
  let mv = 100 + step_mv*k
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
