Three-pole behavioural loop gain written by wrdata
* Each stage is a transconductor into R parallel C, so
* A0 = 1000, f1 = 1/(2 pi r1 c1), f2 = 1/(2 pi r2 c2), f3 = 1/(2 pi r3 c3).
vin inp 0 dc 0

g1 0 n1 inp inn 1m
r1 n1 0 1meg
c1 n1 0 16p

g2 0 n2 n1 0 1m
r2 n2 0 1k
c2 n2 0 5p

g3 0 out n2 0 1m
r3 out 0 1k
c3 out 0 1p

* injection between out and inn closes the follower loop
vinj out inn dc 0 ac 1

.control
set num_threads=1
ac dec 20 1 1g
set wr_singlescale
set wr_vecnames
let loopgain = -v(out)/v(inn)
wrdata loop_ngspice_three_pole.data loopgain
.endc
.end
