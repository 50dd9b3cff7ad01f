* Single-pole stand-in for the follower in the noise bench
* The closed loop is one pole at fpole, so the source resistor's share at
* the output is 4kTR fpole (atan(10meg/fpole) - atan(1k/fpole)).
.subckt follower in out ibias vdd vss
rbias ibias vss 1k noisy=0
ebuffer x vss in vss 1
rpole x y 1k
cpole y vss {1/(2*3.14159265358979*1k*fpole)}
eout out vss y vss 1
.ends
