* follower large-step settling

.include spice/follower.spice

* Tighten the tolerance: the default lets a node sit 1.3 mV off at 1.3 V,
* which is more than the 1 mV settling band.
.options reltol=1e-4

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 10meg
cref vdd ibias 0.5p

* step from 0.3 V to 1.3 V with a 2 ns edge
vsrc source 0 pwl(0 0.3 50n 0.3 52n 1.3)
rsrc source in 10k

xdut in out ibias vdd 0 follower
cload out 0 2p

.control
set num_threads=1
save source out
tran 0.1n 1.1u 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata step.data v(source) v(out)
.endc

.end
