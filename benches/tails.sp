* input pair tails after a supply ramp

.include spice/follower_amp.spice
.include spice/follower.spice

* Supply and bias reference ramp up together in 10 us. The dc values give
* the operating point that the ramp must end in.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iref vdd ibias dc 10u pwl(0 0 10u 10u)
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
+ @m.xdut.xamp.xinput.xmtailn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xamp.xinput.xmmirn_out.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xamp.xinput.xmtailp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xamp.xinput.xmmirp_out.msky130_fd_pr__pfet_01v8[id]

* tail currents at the operating point
op
let tail_n_op = @m.xdut.xamp.xinput.xmtailn.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xamp.xinput.xmmirn_out.msky130_fd_pr__nfet_01v8[id]
let tail_p_op = abs(@m.xdut.xamp.xinput.xmtailp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xamp.xinput.xmmirp_out.msky130_fd_pr__pfet_01v8[id])
set op_plot = $curplot

* ramp from all nodes at zero
tran 10n 30u 0 20n uic

* Compare both tails after the ramp with the operating point, so that a
* ring of switches and mirrors latched at power-up is caught.
let tail_n = @m.xdut.xamp.xinput.xmtailn.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xamp.xinput.xmmirn_out.msky130_fd_pr__nfet_01v8[id]
let tail_p = abs(@m.xdut.xamp.xinput.xmtailp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xamp.xinput.xmmirp_out.msky130_fd_pr__pfet_01v8[id])
let tail_n_end = -1
let tail_p_end = -1
meas tran tail_n_end avg tail_n from=28u to=30u
meas tran tail_p_end avg tail_p from=28u to=30u

* largest departure of either tail
let n_op = {$op_plot}.tail_n_op
let p_op = {$op_plot}.tail_p_op
if tail_n_end > 0 and tail_p_end > 0 and n_op > 0 and p_op > 0
  let error_n = abs(tail_n_end/n_op - 1)
  let error_p = abs(tail_p_end/p_op - 1)
  let tail_error_pct = 100*((error_n gt error_p)*error_n + (error_n le error_p)*error_p)
  let tail_n_ua = 1e6*tail_n_end
  let tail_p_ua = 1e6*tail_p_end
  print tail_error_pct tail_n_ua tail_p_ua
end
.endc

.end
