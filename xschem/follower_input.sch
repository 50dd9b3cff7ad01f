v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Follower rail-to-rail input stage} 60 -1580 0 0 0.5 0.5 {}
T {Input pairs} 440 -1500 0 0 0.4 0.4 {}
T {Tail sources} 440 -1060 0 0 0.4 0.4 {}
T {Current switches} 440 -820 0 0 0.4 0.4 {}
T {1:3 mirrors} 440 -580 0 0 0.4 0.4 {}
T {N plateau level with the P plateau from -40 to 105 C, body on source} 720 -1400 0 0 0.25 0.25 {layer=8}
T {matches MN1} 720 -1200 0 0 0.25 0.25 {layer=8}
T {7.2 uA each at mid-rail, body on source} 1620 -1400 0 0 0.25 0.25 {layer=8}
T {matches MP1} 1620 -1200 0 0 0.25 0.25 {layer=8}
T {11.2 uA in weak inversion, saturated above 90 mV} 720 -960 0 0 0.25 0.25 {layer=8}
T {14.4 uA in weak inversion, saturated above 90 mV} 1620 -960 0 0 0.25 0.25 {layer=8}
T {weak inversion, hand-over about 100 mV wide} 720 -720 0 0 0.25 0.25 {layer=8}
T {weak inversion, hand-over about 100 mV wide} 1620 -720 0 0 0.25 0.25 {layer=8}
T {1:3 by fingers, long L for the ratio} 720 -480 0 0 0.25 0.25 {layer=8}
T {three times MMIRN_IN} 720 -280 0 0 0.25 0.25 {layer=8}
T {1:3 by fingers, long L for the ratio} 1620 -480 0 0 0.25 0.25 {layer=8}
T {three times MMIRP_IN} 1620 -280 0 0 0.25 0.25 {layer=8}
N 520 -1410 520 -1440 {lab=dn1}
N 520 -1350 520 -1320 {lab=cn}
N 480 -1380 440 -1380 {lab=inn}
N 520 -1380 660 -1380 {lab=cn}
N 520 -1210 520 -1240 {lab=dn2}
N 520 -1150 520 -1120 {lab=cn}
N 480 -1180 440 -1180 {lab=inp}
N 520 -1180 660 -1180 {lab=cn}
N 1420 -1410 1420 -1440 {lab=cp}
N 1420 -1350 1420 -1320 {lab=dp1}
N 1380 -1380 1340 -1380 {lab=inn}
N 1420 -1380 1560 -1380 {lab=cp}
N 1420 -1210 1420 -1240 {lab=cp}
N 1420 -1150 1420 -1120 {lab=dp2}
N 1380 -1180 1340 -1180 {lab=inp}
N 1420 -1180 1560 -1180 {lab=cp}
N 520 -970 520 -1000 {lab=cn}
N 520 -910 520 -880 {lab=vss}
N 480 -940 440 -940 {lab=tailn}
N 520 -940 660 -940 {lab=vss}
N 1420 -970 1420 -1000 {lab=vdd}
N 1420 -910 1420 -880 {lab=cp}
N 1380 -940 1340 -940 {lab=tailp}
N 1420 -940 1560 -940 {lab=vdd}
N 520 -730 520 -760 {lab=mp}
N 520 -670 520 -640 {lab=cn}
N 480 -700 440 -700 {lab=switchn}
N 520 -700 660 -700 {lab=vss}
N 1420 -730 1420 -760 {lab=cp}
N 1420 -670 1420 -640 {lab=mn}
N 1380 -700 1340 -700 {lab=switchp}
N 1420 -700 1560 -700 {lab=vdd}
N 520 -490 520 -520 {lab=mn}
N 520 -430 520 -400 {lab=vss}
N 480 -460 440 -460 {lab=mn}
N 520 -460 660 -460 {lab=vss}
N 520 -290 520 -320 {lab=cn}
N 520 -230 520 -200 {lab=vss}
N 480 -260 440 -260 {lab=mn}
N 520 -260 660 -260 {lab=vss}
N 1420 -490 1420 -520 {lab=vdd}
N 1420 -430 1420 -400 {lab=mp}
N 1380 -460 1340 -460 {lab=mp}
N 1420 -460 1560 -460 {lab=vdd}
N 1420 -290 1420 -320 {lab=vdd}
N 1420 -230 1420 -200 {lab=cp}
N 1380 -260 1340 -260 {lab=mp}
N 1420 -260 1560 -260 {lab=vdd}
C {devices/ipin.sym} 100 -1480 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 100 -1450 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 100 -1420 0 0 {name=p3 lab=tailn}
C {devices/ipin.sym} 100 -1390 0 0 {name=p4 lab=tailp}
C {devices/ipin.sym} 100 -1360 0 0 {name=p5 lab=switchn}
C {devices/ipin.sym} 100 -1330 0 0 {name=p6 lab=switchp}
C {devices/opin.sym} 80 -1300 0 0 {name=p7 lab=dn1}
C {devices/opin.sym} 80 -1270 0 0 {name=p8 lab=dn2}
C {devices/opin.sym} 80 -1240 0 0 {name=p9 lab=dp1}
C {devices/opin.sym} 80 -1210 0 0 {name=p10 lab=dp2}
C {devices/iopin.sym} 80 -1180 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 80 -1150 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -1380 0 0 {name=MN1
W=13.4
L=2.23
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -1180 0 0 {name=MN2
W=13.4
L=2.23
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1380 0 0 {name=MP1
W=40.52
L=1.49
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1180 0 0 {name=MP2
W=40.52
L=1.49
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -940 0 0 {name=MTAILN
W=36.88
L=0.55
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -940 0 0 {name=MTAILP
W=78.69
L=0.55
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -700 0 0 {name=MSWITCHN
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=MSWITCHP
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -460 0 0 {name=MMIRN_IN
W=4
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -260 0 0 {name=MMIRN_OUT
W=12
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -460 0 0 {name=MMIRP_IN
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -260 0 0 {name=MMIRP_OUT
W=24
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1440 0 1 {name=p13 lab=dn1}
C {devices/lab_pin.sym} 520 -1320 0 1 {name=p14 lab=cn}
C {devices/lab_pin.sym} 440 -1380 0 0 {name=p15 lab=inn}
C {devices/lab_pin.sym} 660 -1380 0 1 {name=p16 lab=cn}
C {devices/lab_pin.sym} 520 -1240 0 1 {name=p17 lab=dn2}
C {devices/lab_pin.sym} 520 -1120 0 1 {name=p18 lab=cn}
C {devices/lab_pin.sym} 440 -1180 0 0 {name=p19 lab=inp}
C {devices/lab_pin.sym} 660 -1180 0 1 {name=p20 lab=cn}
C {devices/lab_pin.sym} 1420 -1440 0 1 {name=p21 lab=cp}
C {devices/lab_pin.sym} 1420 -1320 0 1 {name=p22 lab=dp1}
C {devices/lab_pin.sym} 1340 -1380 0 0 {name=p23 lab=inn}
C {devices/lab_pin.sym} 1560 -1380 0 1 {name=p24 lab=cp}
C {devices/lab_pin.sym} 1420 -1240 0 1 {name=p25 lab=cp}
C {devices/lab_pin.sym} 1420 -1120 0 1 {name=p26 lab=dp2}
C {devices/lab_pin.sym} 1340 -1180 0 0 {name=p27 lab=inp}
C {devices/lab_pin.sym} 1560 -1180 0 1 {name=p28 lab=cp}
C {devices/lab_pin.sym} 520 -1000 0 1 {name=p29 lab=cn}
C {devices/lab_pin.sym} 520 -880 0 1 {name=p30 lab=vss}
C {devices/lab_pin.sym} 440 -940 0 0 {name=p31 lab=tailn}
C {devices/lab_pin.sym} 660 -940 0 1 {name=p32 lab=vss}
C {devices/lab_pin.sym} 1420 -1000 0 1 {name=p33 lab=vdd}
C {devices/lab_pin.sym} 1420 -880 0 1 {name=p34 lab=cp}
C {devices/lab_pin.sym} 1340 -940 0 0 {name=p35 lab=tailp}
C {devices/lab_pin.sym} 1560 -940 0 1 {name=p36 lab=vdd}
C {devices/lab_pin.sym} 520 -760 0 1 {name=p37 lab=mp}
C {devices/lab_pin.sym} 520 -640 0 1 {name=p38 lab=cn}
C {devices/lab_pin.sym} 440 -700 0 0 {name=p39 lab=switchn}
C {devices/lab_pin.sym} 660 -700 0 1 {name=p40 lab=vss}
C {devices/lab_pin.sym} 1420 -760 0 1 {name=p41 lab=cp}
C {devices/lab_pin.sym} 1420 -640 0 1 {name=p42 lab=mn}
C {devices/lab_pin.sym} 1340 -700 0 0 {name=p43 lab=switchp}
C {devices/lab_pin.sym} 1560 -700 0 1 {name=p44 lab=vdd}
C {devices/lab_pin.sym} 520 -520 0 1 {name=p45 lab=mn}
C {devices/lab_pin.sym} 520 -400 0 1 {name=p46 lab=vss}
C {devices/lab_pin.sym} 440 -460 0 0 {name=p47 lab=mn}
C {devices/lab_pin.sym} 660 -460 0 1 {name=p48 lab=vss}
C {devices/lab_pin.sym} 520 -320 0 1 {name=p49 lab=cn}
C {devices/lab_pin.sym} 520 -200 0 1 {name=p50 lab=vss}
C {devices/lab_pin.sym} 440 -260 0 0 {name=p51 lab=mn}
C {devices/lab_pin.sym} 660 -260 0 1 {name=p52 lab=vss}
C {devices/lab_pin.sym} 1420 -520 0 1 {name=p53 lab=vdd}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=p54 lab=mp}
C {devices/lab_pin.sym} 1340 -460 0 0 {name=p55 lab=mp}
C {devices/lab_pin.sym} 1560 -460 0 1 {name=p56 lab=vdd}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=p57 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=p58 lab=cp}
C {devices/lab_pin.sym} 1340 -260 0 0 {name=p59 lab=mp}
C {devices/lab_pin.sym} 1560 -260 0 1 {name=p60 lab=vdd}
