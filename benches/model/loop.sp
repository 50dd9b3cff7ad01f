* follower loop gain at the model's levels

* The model bench puts the corner and the core above this line.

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
set wr_singlescale
set wr_vecnames

* range ends, step start and final level, and mid-rail
let supply = @vdd[dc]
let levels = vector(5)
let levels[0] = 100
let levels[1] = 300
let levels[2] = 1300
let levels[3] = floor(supply*500 + 0.5)
let levels[4] = floor(supply*1000 + 0.5) - 100
let k = 0
while k < 5
  let mv = levels[k]
  let level = mv/1000
  alter vsrc dc = $&level
  ac dec 20 1k 10g
  let loopgain = -v(out)/v(inn)
  if mv < 1000
    wrdata loop_0{$&mv}.data loopgain
  else
    wrdata loop_{$&mv}.data loopgain
  end
  setplot const
  destroy all
  let k = k + 1
end
.endc

.end
