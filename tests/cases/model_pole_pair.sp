Two-pole behavioural loop gain written by wrdata
* An integrator of unity-gain frequency gm1/(2 pi c1) = 10 MHz, held at a
* gain of 1e6 by r1, then a unity-gain stage with its pole at
* 1/(2 pi r2 c2) = 15 MHz. The loop crosses unity at 8.660 MHz with a
* phase margin of 60.0 deg.
vin inp 0 dc 0

g1 0 n1 inp inn 1m
r1 n1 0 1g
c1 n1 0 15.9155p

g2 0 out n1 0 1m
r2 out 0 1k
c2 out 0 10.6103p

* injection between out and inn closes the follower loop
vinj out inn dc 0 ac 1

.control
set num_threads=1
ac dec 40 1k 1g
set wr_singlescale
set wr_vecnames
let loopgain = -v(out)/v(inn)
wrdata model_pole_pair.data loopgain
.endc
.end
