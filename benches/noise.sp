* follower output noise

.include spice/follower.spice

* Use the sparse solver: KLU gives wrong .noise results.
.options sparse

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 10meg
cref vdd ibias 0.5p

* mid-rail input behind the source resistance
* The source resistor is noiseless (noisy=0), so output_uv holds the
* follower's own noise only.
vsrc source 0 dc {vdd/2} ac 1
rsrc source in 10k noisy=0

xdut in out ibias vdd 0 follower
cload out 0 2p

* bench temperature for 4kTR
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1meg noisy=0

.control
set num_threads=1

* Leave out a save list: with one, .noise keeps no data and aborts.

op
let tkelvin = v(kelvin)
let rsource = @rsrc[resistance]
set op_plot = $curplot

* follower alone
noise v(out) vsrc dec 20 1k 10meg
set own_plot = $curplot

* Write its density from the spectrum plot, created just before the
* integrated one that noise leaves current.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.data onoise_spectrum

* closed-loop gain squared, integrated over the band
let gain_squared = (onoise_spectrum/inoise_spectrum)^2
let gain_area = integ(gain_squared)
let loop_bandwidth = gain_area[length(gain_area) - 1]
set spectrum_plot = $curplot

* follower with a noisy source resistor
alter rsrc noisy=1
noise v(out) vsrc dec 20 1k 10meg
set total_plot = $curplot

* 4kTR of the source through the closed loop of the same run
setplot const
let kt4r = 4*boltz*{$op_plot}.tkelvin*{$op_plot}.rsource
let source_loop_uv = sqrt(kt4r*{$spectrum_plot}.loop_bandwidth)*1e6
print source_loop_uv

* integrated noise in uV rms, and the source's share against its 4kTR
let own = {$own_plot}.onoise_total
let total = {$total_plot}.onoise_total
if own > 0
  let output_uv = own*1e6
  print output_uv
end
if total > own
  let source_uv = sqrt(total^2 - own^2)*1e6
  print source_uv
  let source_error_pct = 100*abs(source_uv/source_loop_uv - 1)
  print source_error_pct
end
.endc

.end
