* follower slew current and Miller charge against output level

* The model bench puts the corner, the core and its probe copy above this
* line. follower_amp_probe is the core with gp and gn brought out as ports.

.options reltol=1e-4

* Output-stage gates where the closed loop has them at mid-rail, written
* by the transfer deck, which the model bench runs first
.include gates.spice

* Hold the output, gp and gn of two open-loop copies, with the input 0.3 V
* above or below the output, which steers both pairs fully. The currents
* into the held gates are then the slew currents, and their 1 MHz part
* against the output gives the Miller capacitance.
vdd vdd 0 {vdd}
.param overdrive=0.3
vlevel level 0 dc {vdd/2}

iref_u vdd ibias_u 10u
rref_u vdd ibias_u 10meg
bin_u in_u 0 v = min(v(level) + overdrive, v(vdd))
vac_u out_u level dc 0 ac 1
vgp_u gp_u 0 dc {gate_p}
vgn_u gn_u 0 dc {gate_n}
xrise in_u out_u out_u ibias_u vdd 0 gp_u gn_u follower_amp_probe

iref_d vdd ibias_d 10u
rref_d vdd ibias_d 10meg
bin_d in_d 0 v = max(v(level) - overdrive, 0)
vac_d out_d level dc 0 ac 1
vgp_d gp_d 0 dc {gate_p}
vgn_d gn_d 0 dc {gate_n}
xfall in_d out_d out_d ibias_d vdd 0 gp_d gn_d follower_amp_probe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

* slew currents, positive as the output moves away from the start
let top = supply - 0.1
dc vlevel 0.1 $&top 0.05
let rise_current = -(i(vgp_u) + i(vgn_u))
let fall_current = i(vgp_d) + i(vgn_d)
wrdata slew.data rise_current fall_current
setplot const

* Miller capacitance, 0.3 V to VDD-0.3 V in 0.1 V steps
echo level rise_cap fall_cap > capacitance.data
let count = floor((supply - 0.6)/0.1 + 1e-6) + 1
let k = 0
while k < count
  let volts = 0.3 + 0.1*k
  alter vlevel dc = $&volts
  ac lin 1 1meg 1meg
  let rise_cap = imag(i(vgp_u) + i(vgn_u))/(2*pi*1e6)
  let fall_cap = imag(i(vgp_d) + i(vgn_d))/(2*pi*1e6)
  echo $&volts $&rise_cap $&fall_cap >> capacitance.data
  setplot const
  let k = k + 1
end
.endc

.end
