RC step response written by wrdata
* Source ramps from 0.3 V to 1.3 V in 3 ns starting at 50 ns,
* into 10 kOhm and 2 pF (tau = 20 ns).
vsource source 0 pwl(0 0.3 50n 0.3 53n 1.3)
rin source out 10k
cout out 0 2p

.control
set num_threads=1
tran 1n 600n
set wr_singlescale
set wr_vecnames
wrdata step_ngspice_rc.data v(source) v(out)
.endc
.end
