* follower offset at three input levels

.include spice/follower.spice

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 10meg
cref vdd ibias 0.5p

* input behind the source resistance
vsrc source 0 dc {vdd/2}
rsrc source in 10k

xdut in out ibias vdd 0 follower
cload out 0 2p

.control
set num_threads=1
save in out
let supply = @vdd[dc]

* low input
let level = 0.2
alter vsrc dc = $&level
op
let low_mv = (v(out) - v(in))*1000
print low_mv

* mid-rail input
setplot const
let level = supply/2
alter vsrc dc = $&level
op
let mid_mv = (v(out) - v(in))*1000
print mid_mv

* high input
setplot const
let level = supply - 0.2
alter vsrc dc = $&level
op
let high_mv = (v(out) - v(in))*1000
print high_mv
.endc

.end
