v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Follower bias generator} 60 -2660 0 0 0.5 0.5 {}
T {Reference and P tail gate} 440 -2560 0 0 0.4 0.4 {}
T {N tail gate} 1340 -2560 0 0 0.4 0.4 {}
T {Summing source gate} 2240 -2560 0 0 0.4 0.4 {}
T {P cascode gate} 440 -1840 0 0 0.4 0.4 {}
T {N cascode gate} 1340 -1840 0 0 0.4 0.4 {}
T {Floating P gate} 2240 -1840 0 0 0.4 0.4 {}
T {Floating N gate} 440 -1120 0 0 0.4 0.4 {}
T {P switch gate} 1340 -1120 0 0 0.4 0.4 {}
T {N switch gate} 2240 -1120 0 0 0.4 0.4 {}
T {10 uA reference at the N tail's density} 720 -2060 0 0 0.25 0.25 {layer=8}
T {10 uA copy of the reference} 720 -2260 0 0 0.25 0.25 {layer=8}
T {P tail gate, sets 14.4 uA in MTAILP} 720 -2460 0 0 0.25 0.25 {layer=8}
T {10 uA copy of the P reference} 1620 -2460 0 0 0.25 0.25 {layer=8}
T {N tail gate, sets 11.2 uA in MTAILN, away from the ibias pin} 1620 -2260 0 0 0.25 0.25 {layer=8}
T {10 uA copy of the reference} 2520 -2260 0 0 0.25 0.25 {layer=8}
T {1:5.2 of the summing sources} 2520 -2460 0 0 0.25 0.25 {layer=8}
T {P cascode at 1:10.5} 720 -1740 0 0 0.25 0.25 {layer=8}
T {about 36 kOhm, 0.18 V across the summing sources} 720 -1540 0 0 0.25 0.25 {layer=8}
T {5 uA copy of the reference} 720 -1340 0 0 0.25 0.25 {layer=8}
T {5 uA copy of the P reference} 1620 -1740 0 0 0.25 0.25 {layer=8}
T {about 24 kOhm, 0.12 V across the summing mirror, keeps the P pair saturated at the low end} 1620 -1540 0 0 0.25 0.25 {layer=8}
T {N cascode at 1:8} 1620 -1340 0 0 0.25 0.25 {layer=8}
T {O1 replica at 1:3, sets the idle current} 2520 -1740 0 0 0.25 0.25 {layer=8}
T {floating P at 1:2, body on source} 2520 -1540 0 0 0.25 0.25 {layer=8}
T {10 uA copy of the reference} 2520 -1340 0 0 0.25 0.25 {layer=8}
T {10 uA copy of the P reference} 720 -1020 0 0 0.25 0.25 {layer=8}
T {floating N at 1:2} 720 -820 0 0 0.25 0.25 {layer=8}
T {O2 replica at 1:1.25, sets the idle current} 720 -620 0 0 0.25 0.25 {layer=8}
T {P tail replica, held just inside triode at 10 of 14.4 uA} 1620 -1020 0 0 0.25 0.25 {layer=8}
T {P switch at twice its width, hand-over at half the tail} 1620 -820 0 0 0.25 0.25 {layer=8}
T {10 uA copy of the reference} 1620 -620 0 0 0.25 0.25 {layer=8}
T {10 uA copy of the P reference} 2520 -1020 0 0 0.25 0.25 {layer=8}
T {N switch at twice its width, hand-over at half the tail} 2520 -820 0 0 0.25 0.25 {layer=8}
T {N tail replica, held just inside triode at 10 of 11.2 uA} 2520 -620 0 0 0.25 0.25 {layer=8}
N 520 -2070 520 -2100 {lab=ibias}
N 520 -2010 520 -1980 {lab=vss}
N 480 -2040 440 -2040 {lab=ibias}
N 520 -2040 660 -2040 {lab=vss}
N 520 -2270 520 -2300 {lab=tailp}
N 520 -2210 520 -2180 {lab=vss}
N 480 -2240 440 -2240 {lab=ibias}
N 520 -2240 660 -2240 {lab=vss}
N 520 -2470 520 -2500 {lab=vdd}
N 520 -2410 520 -2380 {lab=tailp}
N 480 -2440 440 -2440 {lab=tailp}
N 520 -2440 660 -2440 {lab=vdd}
N 1420 -2470 1420 -2500 {lab=vdd}
N 1420 -2410 1420 -2380 {lab=tailn}
N 1380 -2440 1340 -2440 {lab=tailp}
N 1420 -2440 1560 -2440 {lab=vdd}
N 1420 -2270 1420 -2300 {lab=tailn}
N 1420 -2210 1420 -2180 {lab=vss}
N 1380 -2240 1340 -2240 {lab=tailn}
N 1420 -2240 1560 -2240 {lab=vss}
N 2320 -2270 2320 -2300 {lab=srcp}
N 2320 -2210 2320 -2180 {lab=vss}
N 2280 -2240 2240 -2240 {lab=ibias}
N 2320 -2240 2460 -2240 {lab=vss}
N 2320 -2470 2320 -2500 {lab=vdd}
N 2320 -2410 2320 -2380 {lab=srcp}
N 2280 -2440 2240 -2440 {lab=srcp}
N 2320 -2440 2460 -2440 {lab=vdd}
N 520 -1750 520 -1780 {lab=vdd}
N 520 -1690 520 -1660 {lab=cpx}
N 480 -1720 440 -1720 {lab=cpx}
N 520 -1720 660 -1720 {lab=vdd}
N 520 -1550 520 -1580 {lab=cpx}
N 520 -1490 520 -1460 {lab=cascp}
N 500 -1520 440 -1520 {lab=vss}
N 520 -1350 520 -1380 {lab=cascp}
N 520 -1290 520 -1260 {lab=vss}
N 480 -1320 440 -1320 {lab=ibias}
N 520 -1320 660 -1320 {lab=vss}
N 1420 -1750 1420 -1780 {lab=vdd}
N 1420 -1690 1420 -1660 {lab=cascn}
N 1380 -1720 1340 -1720 {lab=tailp}
N 1420 -1720 1560 -1720 {lab=vdd}
N 1420 -1550 1420 -1580 {lab=cascn}
N 1420 -1490 1420 -1460 {lab=cnx}
N 1400 -1520 1340 -1520 {lab=vss}
N 1420 -1350 1420 -1380 {lab=cnx}
N 1420 -1290 1420 -1260 {lab=vss}
N 1380 -1320 1340 -1320 {lab=cnx}
N 1420 -1320 1560 -1320 {lab=vss}
N 2320 -1750 2320 -1780 {lab=vdd}
N 2320 -1690 2320 -1660 {lab=fpa}
N 2280 -1720 2240 -1720 {lab=fpa}
N 2320 -1720 2460 -1720 {lab=vdd}
N 2320 -1550 2320 -1580 {lab=fpa}
N 2320 -1490 2320 -1460 {lab=floatp}
N 2280 -1520 2240 -1520 {lab=floatp}
N 2320 -1520 2460 -1520 {lab=fpa}
N 2320 -1350 2320 -1380 {lab=floatp}
N 2320 -1290 2320 -1260 {lab=vss}
N 2280 -1320 2240 -1320 {lab=ibias}
N 2320 -1320 2460 -1320 {lab=vss}
N 520 -1030 520 -1060 {lab=vdd}
N 520 -970 520 -940 {lab=floatn}
N 480 -1000 440 -1000 {lab=tailp}
N 520 -1000 660 -1000 {lab=vdd}
N 520 -830 520 -860 {lab=floatn}
N 520 -770 520 -740 {lab=fna}
N 480 -800 440 -800 {lab=floatn}
N 520 -800 660 -800 {lab=vss}
N 520 -630 520 -660 {lab=fna}
N 520 -570 520 -540 {lab=vss}
N 480 -600 440 -600 {lab=fna}
N 520 -600 660 -600 {lab=vss}
N 1420 -1030 1420 -1060 {lab=vdd}
N 1420 -970 1420 -940 {lab=spa}
N 1380 -1000 1340 -1000 {lab=tailp}
N 1420 -1000 1560 -1000 {lab=vdd}
N 1420 -830 1420 -860 {lab=spa}
N 1420 -770 1420 -740 {lab=switchp}
N 1380 -800 1340 -800 {lab=switchp}
N 1420 -800 1560 -800 {lab=vdd}
N 1420 -630 1420 -660 {lab=switchp}
N 1420 -570 1420 -540 {lab=vss}
N 1380 -600 1340 -600 {lab=ibias}
N 1420 -600 1560 -600 {lab=vss}
N 2320 -1030 2320 -1060 {lab=vdd}
N 2320 -970 2320 -940 {lab=switchn}
N 2280 -1000 2240 -1000 {lab=tailp}
N 2320 -1000 2460 -1000 {lab=vdd}
N 2320 -830 2320 -860 {lab=switchn}
N 2320 -770 2320 -740 {lab=sna}
N 2280 -800 2240 -800 {lab=switchn}
N 2320 -800 2460 -800 {lab=vss}
N 2320 -630 2320 -660 {lab=sna}
N 2320 -570 2320 -540 {lab=vss}
N 2280 -600 2240 -600 {lab=tailn}
N 2320 -600 2460 -600 {lab=vss}
C {devices/ipin.sym} 100 -2540 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} 80 -2510 0 0 {name=p2 lab=tailn}
C {devices/opin.sym} 80 -2480 0 0 {name=p3 lab=tailp}
C {devices/opin.sym} 80 -2450 0 0 {name=p4 lab=switchn}
C {devices/opin.sym} 80 -2420 0 0 {name=p5 lab=switchp}
C {devices/opin.sym} 80 -2390 0 0 {name=p6 lab=cascn}
C {devices/opin.sym} 80 -2360 0 0 {name=p7 lab=cascp}
C {devices/opin.sym} 80 -2330 0 0 {name=p8 lab=srcp}
C {devices/opin.sym} 80 -2300 0 0 {name=p9 lab=floatn}
C {devices/opin.sym} 80 -2270 0 0 {name=p10 lab=floatp}
C {devices/iopin.sym} 80 -2240 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 80 -2210 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -2040 0 0 {name=MREF
W=32.81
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -2240 0 0 {name=MSK_TP
W=32.81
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -2440 0 0 {name=MTP_REF
W=54.68
L=0.55
nf=5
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 -2440 0 0 {name=MSO_TN
W=54.68
L=0.55
nf=5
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 -2240 0 0 {name=MTN_REF
W=32.81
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -2240 0 0 {name=MSK_SRC
W=32.81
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 -2440 0 0 {name=MSRC_REF
W=47.53
L=2
nf=5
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -1720 0 0 {name=MCP_REP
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -1520 0 0 {name=RCP
L=38.93
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1320 0 0 {name=MSK_CP
W=16.4
L=0.55
nf=3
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1720 0 0 {name=MSO_CN
W=27.34
L=0.55
nf=5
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
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 -1520 0 0 {name=RCN
L=26.06
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1320 0 0 {name=MCN_REP
W=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -1720 0 0 {name=MO1_REP
W=77.23
L=0.56
nf=10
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -1520 0 0 {name=MFP_REP
W=18.63
L=0.36
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -1320 0 0 {name=MSK_FP
W=32.81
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -1000 0 0 {name=MSO_FN
W=54.68
L=0.55
nf=5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -800 0 0 {name=MFN_REP
W=4.62
L=0.5
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -600 0 0 {name=MO2_REP
W=32.11
L=0.25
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1000 0 0 {name=MTP_REP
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 -800 0 0 {name=MSWP_REP
W=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=MSK_SWP
W=32.81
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1000 0 0 {name=MSO_SWN
W=54.68
L=0.55
nf=5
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -800 0 0 {name=MSWN_REP
W=10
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -600 0 0 {name=MTN_REP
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
C {devices/lab_pin.sym} 520 -2100 0 1 {name=p13 lab=ibias}
C {devices/lab_pin.sym} 520 -1980 0 1 {name=p14 lab=vss}
C {devices/lab_pin.sym} 440 -2040 0 0 {name=p15 lab=ibias}
C {devices/lab_pin.sym} 660 -2040 0 1 {name=p16 lab=vss}
C {devices/lab_pin.sym} 520 -2300 0 1 {name=p17 lab=tailp}
C {devices/lab_pin.sym} 520 -2180 0 1 {name=p18 lab=vss}
C {devices/lab_pin.sym} 440 -2240 0 0 {name=p19 lab=ibias}
C {devices/lab_pin.sym} 660 -2240 0 1 {name=p20 lab=vss}
C {devices/lab_pin.sym} 520 -2500 0 1 {name=p21 lab=vdd}
C {devices/lab_pin.sym} 520 -2380 0 1 {name=p22 lab=tailp}
C {devices/lab_pin.sym} 440 -2440 0 0 {name=p23 lab=tailp}
C {devices/lab_pin.sym} 660 -2440 0 1 {name=p24 lab=vdd}
C {devices/lab_pin.sym} 1420 -2500 0 1 {name=p25 lab=vdd}
C {devices/lab_pin.sym} 1420 -2380 0 1 {name=p26 lab=tailn}
C {devices/lab_pin.sym} 1340 -2440 0 0 {name=p27 lab=tailp}
C {devices/lab_pin.sym} 1560 -2440 0 1 {name=p28 lab=vdd}
C {devices/lab_pin.sym} 1420 -2300 0 1 {name=p29 lab=tailn}
C {devices/lab_pin.sym} 1420 -2180 0 1 {name=p30 lab=vss}
C {devices/lab_pin.sym} 1340 -2240 0 0 {name=p31 lab=tailn}
C {devices/lab_pin.sym} 1560 -2240 0 1 {name=p32 lab=vss}
C {devices/lab_pin.sym} 2320 -2300 0 1 {name=p33 lab=srcp}
C {devices/lab_pin.sym} 2320 -2180 0 1 {name=p34 lab=vss}
C {devices/lab_pin.sym} 2240 -2240 0 0 {name=p35 lab=ibias}
C {devices/lab_pin.sym} 2460 -2240 0 1 {name=p36 lab=vss}
C {devices/lab_pin.sym} 2320 -2500 0 1 {name=p37 lab=vdd}
C {devices/lab_pin.sym} 2320 -2380 0 1 {name=p38 lab=srcp}
C {devices/lab_pin.sym} 2240 -2440 0 0 {name=p39 lab=srcp}
C {devices/lab_pin.sym} 2460 -2440 0 1 {name=p40 lab=vdd}
C {devices/lab_pin.sym} 520 -1780 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 520 -1660 0 1 {name=p42 lab=cpx}
C {devices/lab_pin.sym} 440 -1720 0 0 {name=p43 lab=cpx}
C {devices/lab_pin.sym} 660 -1720 0 1 {name=p44 lab=vdd}
C {devices/lab_pin.sym} 520 -1580 0 1 {name=p45 lab=cpx}
C {devices/lab_pin.sym} 520 -1460 0 1 {name=p46 lab=cascp}
C {devices/lab_pin.sym} 440 -1520 0 0 {name=p47 lab=vss}
C {devices/lab_pin.sym} 520 -1380 0 1 {name=p48 lab=cascp}
C {devices/lab_pin.sym} 520 -1260 0 1 {name=p49 lab=vss}
C {devices/lab_pin.sym} 440 -1320 0 0 {name=p50 lab=ibias}
C {devices/lab_pin.sym} 660 -1320 0 1 {name=p51 lab=vss}
C {devices/lab_pin.sym} 1420 -1780 0 1 {name=p52 lab=vdd}
C {devices/lab_pin.sym} 1420 -1660 0 1 {name=p53 lab=cascn}
C {devices/lab_pin.sym} 1340 -1720 0 0 {name=p54 lab=tailp}
C {devices/lab_pin.sym} 1560 -1720 0 1 {name=p55 lab=vdd}
C {devices/lab_pin.sym} 1420 -1580 0 1 {name=p56 lab=cascn}
C {devices/lab_pin.sym} 1420 -1460 0 1 {name=p57 lab=cnx}
C {devices/lab_pin.sym} 1340 -1520 0 0 {name=p58 lab=vss}
C {devices/lab_pin.sym} 1420 -1380 0 1 {name=p59 lab=cnx}
C {devices/lab_pin.sym} 1420 -1260 0 1 {name=p60 lab=vss}
C {devices/lab_pin.sym} 1340 -1320 0 0 {name=p61 lab=cnx}
C {devices/lab_pin.sym} 1560 -1320 0 1 {name=p62 lab=vss}
C {devices/lab_pin.sym} 2320 -1780 0 1 {name=p63 lab=vdd}
C {devices/lab_pin.sym} 2320 -1660 0 1 {name=p64 lab=fpa}
C {devices/lab_pin.sym} 2240 -1720 0 0 {name=p65 lab=fpa}
C {devices/lab_pin.sym} 2460 -1720 0 1 {name=p66 lab=vdd}
C {devices/lab_pin.sym} 2320 -1580 0 1 {name=p67 lab=fpa}
C {devices/lab_pin.sym} 2320 -1460 0 1 {name=p68 lab=floatp}
C {devices/lab_pin.sym} 2240 -1520 0 0 {name=p69 lab=floatp}
C {devices/lab_pin.sym} 2460 -1520 0 1 {name=p70 lab=fpa}
C {devices/lab_pin.sym} 2320 -1380 0 1 {name=p71 lab=floatp}
C {devices/lab_pin.sym} 2320 -1260 0 1 {name=p72 lab=vss}
C {devices/lab_pin.sym} 2240 -1320 0 0 {name=p73 lab=ibias}
C {devices/lab_pin.sym} 2460 -1320 0 1 {name=p74 lab=vss}
C {devices/lab_pin.sym} 520 -1060 0 1 {name=p75 lab=vdd}
C {devices/lab_pin.sym} 520 -940 0 1 {name=p76 lab=floatn}
C {devices/lab_pin.sym} 440 -1000 0 0 {name=p77 lab=tailp}
C {devices/lab_pin.sym} 660 -1000 0 1 {name=p78 lab=vdd}
C {devices/lab_pin.sym} 520 -860 0 1 {name=p79 lab=floatn}
C {devices/lab_pin.sym} 520 -740 0 1 {name=p80 lab=fna}
C {devices/lab_pin.sym} 440 -800 0 0 {name=p81 lab=floatn}
C {devices/lab_pin.sym} 660 -800 0 1 {name=p82 lab=vss}
C {devices/lab_pin.sym} 520 -660 0 1 {name=p83 lab=fna}
C {devices/lab_pin.sym} 520 -540 0 1 {name=p84 lab=vss}
C {devices/lab_pin.sym} 440 -600 0 0 {name=p85 lab=fna}
C {devices/lab_pin.sym} 660 -600 0 1 {name=p86 lab=vss}
C {devices/lab_pin.sym} 1420 -1060 0 1 {name=p87 lab=vdd}
C {devices/lab_pin.sym} 1420 -940 0 1 {name=p88 lab=spa}
C {devices/lab_pin.sym} 1340 -1000 0 0 {name=p89 lab=tailp}
C {devices/lab_pin.sym} 1560 -1000 0 1 {name=p90 lab=vdd}
C {devices/lab_pin.sym} 1420 -860 0 1 {name=p91 lab=spa}
C {devices/lab_pin.sym} 1420 -740 0 1 {name=p92 lab=switchp}
C {devices/lab_pin.sym} 1340 -800 0 0 {name=p93 lab=switchp}
C {devices/lab_pin.sym} 1560 -800 0 1 {name=p94 lab=vdd}
C {devices/lab_pin.sym} 1420 -660 0 1 {name=p95 lab=switchp}
C {devices/lab_pin.sym} 1420 -540 0 1 {name=p96 lab=vss}
C {devices/lab_pin.sym} 1340 -600 0 0 {name=p97 lab=ibias}
C {devices/lab_pin.sym} 1560 -600 0 1 {name=p98 lab=vss}
C {devices/lab_pin.sym} 2320 -1060 0 1 {name=p99 lab=vdd}
C {devices/lab_pin.sym} 2320 -940 0 1 {name=p100 lab=switchn}
C {devices/lab_pin.sym} 2240 -1000 0 0 {name=p101 lab=tailp}
C {devices/lab_pin.sym} 2460 -1000 0 1 {name=p102 lab=vdd}
C {devices/lab_pin.sym} 2320 -860 0 1 {name=p103 lab=switchn}
C {devices/lab_pin.sym} 2320 -740 0 1 {name=p104 lab=sna}
C {devices/lab_pin.sym} 2240 -800 0 0 {name=p105 lab=switchn}
C {devices/lab_pin.sym} 2460 -800 0 1 {name=p106 lab=vss}
C {devices/lab_pin.sym} 2320 -660 0 1 {name=p107 lab=sna}
C {devices/lab_pin.sym} 2320 -540 0 1 {name=p108 lab=vss}
C {devices/lab_pin.sym} 2240 -600 0 0 {name=p109 lab=tailn}
C {devices/lab_pin.sym} 2460 -600 0 1 {name=p110 lab=vss}
