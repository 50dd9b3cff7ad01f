* input pair hand-over sweep

.include spice/follower_amp.spice
.include spice/follower.spice

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 10meg
cref vdd ibias 0.5p

* input behind the source resistance
vsrc source 0 dc 0.1
rsrc source in 10k

xdut in out ibias vdd 0 follower
cload out 0 2p

.control
set num_threads=1
save in out
+ @m.xdut.xamp.xinput.xmtailn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xamp.xinput.xmmirn_out.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xamp.xinput.xmswitchn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xamp.xinput.xmtailp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xamp.xinput.xmmirp_out.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xamp.xinput.xmswitchp.msky130_fd_pr__pfet_01v8[id]
let supply = @vdd[dc]
let top = supply - 0.1

* Sweep up, then down from the last point. Each point starts from the one
* before it, so a latched ring or a hysteresis shows as a difference.
dc vsrc 0.1 $&top 0.005
set up_plot = $curplot
setplot const
dc vsrc $&top 0.1 -0.005
set down_plot = $curplot

* shares and figures of each sweep
foreach plot $up_plot $down_plot
  setplot $plot
  let tail_n = @m.xdut.xamp.xinput.xmtailn.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xamp.xinput.xmmirn_out.msky130_fd_pr__nfet_01v8[id]
  let tail_p = abs(@m.xdut.xamp.xinput.xmtailp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xamp.xinput.xmmirp_out.msky130_fd_pr__pfet_01v8[id])
  let share_n = @m.xdut.xamp.xinput.xmswitchn.msky130_fd_pr__nfet_01v8[id]/tail_n
  let share_p = abs(@m.xdut.xamp.xinput.xmswitchp.msky130_fd_pr__pfet_01v8[id])/tail_p
  let ring = 9*share_n*share_p
  let both = (share_n le 0.1)*(share_p le 0.1)
  let ring_max = vecmax(ring)
  let largest_n = vecmax(tail_n)
  let largest_p = vecmax(tail_p)
  let tail_max = (largest_n gt largest_p)*largest_n + (largest_n le largest_p)*largest_p
  let overlap = 5*mean(both)*length(both)
end

* Find the hand-over centres on each sweep. Each target is marked with an
* impossible value first, because a failed meas keeps the value it had.
setplot $up_plot
let centre_n = -1
let centre_p = -1
meas dc centre_n when share_n=0.5
meas dc centre_p when share_p=0.5
let centre_n_up = centre_n
let centre_p_up = centre_p
setplot $down_plot
let centre_n = -1
let centre_p = -1
meas dc centre_n when share_n=0.5
meas dc centre_p when share_p=0.5
let centre_n_down = centre_n
let centre_p_down = centre_p

* worst of the two sweeps
setplot const
let a = {$up_plot}.ring_max
let b = {$down_plot}.ring_max
let ring_gain = (a gt b)*a + (a le b)*b
let a = {$up_plot}.tail_max
let b = {$down_plot}.tail_max
let tail_max_ua = 1e6*((a gt b)*a + (a le b)*b)
let a = {$up_plot}.overlap
let b = {$down_plot}.overlap
let overlap_mv = (a lt b)*a + (a ge b)*b
print ring_gain tail_max_ua overlap_mv

* hysteresis from the hand-over centres of both sweeps
let nu = {$up_plot}.centre_n_up
let nd = {$down_plot}.centre_n_down
let pu = {$up_plot}.centre_p_up
let pd = {$down_plot}.centre_p_down
if nu > 0 and nd > 0 and pu > 0 and pd > 0
  let shift_n = abs(nu - nd)
  let shift_p = abs(pu - pd)
  let hysteresis_mv = 1000*((shift_n gt shift_p)*shift_n + (shift_n le shift_p)*shift_p)
  let centre_n_mv = 1000*nu
  let centre_p_mv = 1000*pu
  print hysteresis_mv centre_n_mv centre_p_mv
end
.endc

.end
