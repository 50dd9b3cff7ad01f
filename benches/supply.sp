* follower supply rejection

.include spice/follower.spice

* supply with unit ripple and bias reference
vdd vdd 0 dc {vdd} ac 1
iref vdd ibias 10u
rref vdd ibias 10meg
cref vdd ibias 0.5p

* mid-rail input behind the source resistance
vsrc source 0 dc {vdd/2}
rsrc source in 10k

xdut in out ibias vdd 0 follower
cload out 0 2p

.control
set num_threads=1
save out
ac dec 20 1k 100meg

* ripple gain for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata psrr.data vm(out)

* rejection at two ripple frequencies
* Preset impossible values: a failed meas leaves the vector as it was.
let gain_500k = -1
let gain_10k = -1
meas ac gain_500k find vm(out) at=500k
meas ac gain_10k find vm(out) at=10k
if gain_500k > 0
  let psrr_500k_db = -20*log10(gain_500k)
  print psrr_500k_db
end
if gain_10k > 0
  let psrr_10k_db = -20*log10(gain_10k)
  print psrr_10k_db
end
.endc

.end
