v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Follower folded-cascode summing stage} 60 -1800 0 0 0.5 0.5 {}
T {Summing current sources} 440 -1720 0 0 0.4 0.4 {}
T {P cascodes} 440 -1480 0 0 0.4 0.4 {}
T {Floating current source} 440 -1240 0 0 0.4 0.4 {}
T {Class-AB control} 1340 -1240 0 0 0.4 0.4 {}
T {N cascodes} 440 -800 0 0 0.4 0.4 {}
T {Summing mirror} 440 -560 0 0 0.4 0.4 {}
T {52 uA at L = 2 um, sets the summing sources' offset share} 720 -1620 0 0 0.25 0.25 {layer=8}
T {matches MSRC1} 1620 -1620 0 0 0.25 0.25 {layer=8}
T {P cascode, about 0.1 V Vds,sat} 720 -1380 0 0 0.25 0.25 {layer=8}
T {matches MCP1} 1620 -1380 0 0 0.25 0.25 {layer=8}
T {floating source, copies MABP so both branches match} 720 -1140 0 0 0.25 0.25 {layer=8}
T {floating source, copies MABN} 720 -940 0 0 0.25 0.25 {layer=8}
T {wide, holds its gm from gate to gate at the range ends, body on source} 1620 -1140 0 0 0.25 0.25 {layer=8}
T {narrower than MABP, which flattens the GBW over the range at 105 C} 1620 -940 0 0 0.25 0.25 {layer=8}
T {N cascode, about 0.1 V Vds,sat} 720 -700 0 0 0.25 0.25 {layer=8}
T {matches MCN1} 1620 -700 0 0 0.25 0.25 {layer=8}
T {wide at L = 1.5 um, at least 90 mV inside saturation at every corner} 720 -460 0 0 0.25 0.25 {layer=8}
T {matches MM1} 1620 -460 0 0 0.25 0.25 {layer=8}
N 520 -1630 520 -1660 {lab=vdd}
N 520 -1570 520 -1540 {lab=dn1}
N 480 -1600 440 -1600 {lab=srcp}
N 520 -1600 660 -1600 {lab=vdd}
N 1420 -1630 1420 -1660 {lab=vdd}
N 1420 -1570 1420 -1540 {lab=dn2}
N 1380 -1600 1340 -1600 {lab=srcp}
N 1420 -1600 1560 -1600 {lab=vdd}
N 520 -1390 520 -1420 {lab=dn1}
N 520 -1330 520 -1300 {lab=x1}
N 480 -1360 440 -1360 {lab=cascp}
N 520 -1360 660 -1360 {lab=vdd}
N 1420 -1390 1420 -1420 {lab=dn2}
N 1420 -1330 1420 -1300 {lab=gp}
N 1380 -1360 1340 -1360 {lab=cascp}
N 1420 -1360 1560 -1360 {lab=vdd}
N 520 -1150 520 -1180 {lab=x1}
N 520 -1090 520 -1060 {lab=y1}
N 480 -1120 440 -1120 {lab=floatp}
N 520 -1120 660 -1120 {lab=x1}
N 520 -950 520 -980 {lab=x1}
N 520 -890 520 -860 {lab=y1}
N 480 -920 440 -920 {lab=floatn}
N 520 -920 660 -920 {lab=vss}
N 1420 -1150 1420 -1180 {lab=gp}
N 1420 -1090 1420 -1060 {lab=gn}
N 1380 -1120 1340 -1120 {lab=floatp}
N 1420 -1120 1560 -1120 {lab=gp}
N 1420 -950 1420 -980 {lab=gp}
N 1420 -890 1420 -860 {lab=gn}
N 1380 -920 1340 -920 {lab=floatn}
N 1420 -920 1560 -920 {lab=vss}
N 520 -710 520 -740 {lab=y1}
N 520 -650 520 -620 {lab=dp1}
N 480 -680 440 -680 {lab=cascn}
N 520 -680 660 -680 {lab=vss}
N 1420 -710 1420 -740 {lab=gn}
N 1420 -650 1420 -620 {lab=dp2}
N 1380 -680 1340 -680 {lab=cascn}
N 1420 -680 1560 -680 {lab=vss}
N 520 -470 520 -500 {lab=dp1}
N 520 -410 520 -380 {lab=vss}
N 480 -440 440 -440 {lab=y1}
N 520 -440 660 -440 {lab=vss}
N 1420 -470 1420 -500 {lab=dp2}
N 1420 -410 1420 -380 {lab=vss}
N 1380 -440 1340 -440 {lab=y1}
N 1420 -440 1560 -440 {lab=vss}
C {devices/ipin.sym} 100 -1700 0 0 {name=p1 lab=dn1}
C {devices/ipin.sym} 100 -1670 0 0 {name=p2 lab=dn2}
C {devices/ipin.sym} 100 -1640 0 0 {name=p3 lab=dp1}
C {devices/ipin.sym} 100 -1610 0 0 {name=p4 lab=dp2}
C {devices/ipin.sym} 100 -1580 0 0 {name=p5 lab=srcp}
C {devices/ipin.sym} 100 -1550 0 0 {name=p6 lab=cascn}
C {devices/ipin.sym} 100 -1520 0 0 {name=p7 lab=cascp}
C {devices/ipin.sym} 100 -1490 0 0 {name=p8 lab=floatn}
C {devices/ipin.sym} 100 -1460 0 0 {name=p9 lab=floatp}
C {devices/opin.sym} 80 -1430 0 0 {name=p10 lab=gp}
C {devices/opin.sym} 80 -1400 0 0 {name=p11 lab=gn}
C {devices/iopin.sym} 80 -1370 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} 80 -1340 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1600 0 0 {name=MSRC1
W=246.72
L=2
nf=20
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1600 0 0 {name=MSRC2
W=246.72
L=2
nf=20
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -1360 0 0 {name=MCP1
W=52.35
L=0.5
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1360 0 0 {name=MCP2
W=52.35
L=0.5
nf=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -1120 0 0 {name=MFLP1
W=37.26
L=0.36
nf=6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -920 0 0 {name=MFLN1
W=9.25
L=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1120 0 0 {name=MABP
W=37.26
L=0.36
nf=6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -920 0 0 {name=MABN
W=9.25
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -680 0 0 {name=MCN1
W=15.92
L=0.5
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 -680 0 0 {name=MCN2
W=15.92
L=0.5
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -440 0 0 {name=MM1
W=148.34
L=1.5
nf=10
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 -440 0 0 {name=MM2
W=148.34
L=1.5
nf=10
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
C {devices/lab_pin.sym} 520 -1660 0 1 {name=p14 lab=vdd}
C {devices/lab_pin.sym} 520 -1540 0 1 {name=p15 lab=dn1}
C {devices/lab_pin.sym} 440 -1600 0 0 {name=p16 lab=srcp}
C {devices/lab_pin.sym} 660 -1600 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 1420 -1660 0 1 {name=p18 lab=vdd}
C {devices/lab_pin.sym} 1420 -1540 0 1 {name=p19 lab=dn2}
C {devices/lab_pin.sym} 1340 -1600 0 0 {name=p20 lab=srcp}
C {devices/lab_pin.sym} 1560 -1600 0 1 {name=p21 lab=vdd}
C {devices/lab_pin.sym} 520 -1420 0 1 {name=p22 lab=dn1}
C {devices/lab_pin.sym} 520 -1300 0 1 {name=p23 lab=x1}
C {devices/lab_pin.sym} 440 -1360 0 0 {name=p24 lab=cascp}
C {devices/lab_pin.sym} 660 -1360 0 1 {name=p25 lab=vdd}
C {devices/lab_pin.sym} 1420 -1420 0 1 {name=p26 lab=dn2}
C {devices/lab_pin.sym} 1420 -1300 0 1 {name=p27 lab=gp}
C {devices/lab_pin.sym} 1340 -1360 0 0 {name=p28 lab=cascp}
C {devices/lab_pin.sym} 1560 -1360 0 1 {name=p29 lab=vdd}
C {devices/lab_pin.sym} 520 -1180 0 1 {name=p30 lab=x1}
C {devices/lab_pin.sym} 520 -1060 0 1 {name=p31 lab=y1}
C {devices/lab_pin.sym} 440 -1120 0 0 {name=p32 lab=floatp}
C {devices/lab_pin.sym} 660 -1120 0 1 {name=p33 lab=x1}
C {devices/lab_pin.sym} 520 -980 0 1 {name=p34 lab=x1}
C {devices/lab_pin.sym} 520 -860 0 1 {name=p35 lab=y1}
C {devices/lab_pin.sym} 440 -920 0 0 {name=p36 lab=floatn}
C {devices/lab_pin.sym} 660 -920 0 1 {name=p37 lab=vss}
C {devices/lab_pin.sym} 1420 -1180 0 1 {name=p38 lab=gp}
C {devices/lab_pin.sym} 1420 -1060 0 1 {name=p39 lab=gn}
C {devices/lab_pin.sym} 1340 -1120 0 0 {name=p40 lab=floatp}
C {devices/lab_pin.sym} 1560 -1120 0 1 {name=p41 lab=gp}
C {devices/lab_pin.sym} 1420 -980 0 1 {name=p42 lab=gp}
C {devices/lab_pin.sym} 1420 -860 0 1 {name=p43 lab=gn}
C {devices/lab_pin.sym} 1340 -920 0 0 {name=p44 lab=floatn}
C {devices/lab_pin.sym} 1560 -920 0 1 {name=p45 lab=vss}
C {devices/lab_pin.sym} 520 -740 0 1 {name=p46 lab=y1}
C {devices/lab_pin.sym} 520 -620 0 1 {name=p47 lab=dp1}
C {devices/lab_pin.sym} 440 -680 0 0 {name=p48 lab=cascn}
C {devices/lab_pin.sym} 660 -680 0 1 {name=p49 lab=vss}
C {devices/lab_pin.sym} 1420 -740 0 1 {name=p50 lab=gn}
C {devices/lab_pin.sym} 1420 -620 0 1 {name=p51 lab=dp2}
C {devices/lab_pin.sym} 1340 -680 0 0 {name=p52 lab=cascn}
C {devices/lab_pin.sym} 1560 -680 0 1 {name=p53 lab=vss}
C {devices/lab_pin.sym} 520 -500 0 1 {name=p54 lab=dp1}
C {devices/lab_pin.sym} 520 -380 0 1 {name=p55 lab=vss}
C {devices/lab_pin.sym} 440 -440 0 0 {name=p56 lab=y1}
C {devices/lab_pin.sym} 660 -440 0 1 {name=p57 lab=vss}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=p58 lab=dp2}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=p59 lab=vss}
C {devices/lab_pin.sym} 1340 -440 0 0 {name=p60 lab=y1}
C {devices/lab_pin.sym} 1560 -440 0 1 {name=p61 lab=vss}
