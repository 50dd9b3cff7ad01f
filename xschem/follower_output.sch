v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Follower class-AB output stage} 60 -700 0 0 0.5 0.5 {}
T {wide for idle current and gm at the top end} 620 -420 0 0 0.25 0.25 {layer=8}
T {short, at the edge of saturation with 0.1 V across it at 105 C} 620 -220 0 0 0.25 0.25 {layer=8}
T {1.08 pF Miller, gain margin at ss_cold} 1080 -520 0 0 0.25 0.25 {layer=8}
T {3.6 kOhm, above 1/gm of O1, phase margin at ss_cold} 1080 -400 0 0 0.25 0.25 {layer=8}
T {1.08 pF Miller, matches C1} 1080 -220 0 0 0.25 0.25 {layer=8}
T {3.6 kOhm, above 1/gm of O2, matches R1} 1080 -100 0 0 0.25 0.25 {layer=8}
N 420 -430 420 -460 {lab=vdd}
N 420 -400 560 -400 {lab=vdd}
N 380 -400 340 -400 {lab=gp}
N 420 -370 420 -300 {lab=out}
N 420 -300 420 -230 {lab=out}
N 420 -300 480 -300 {lab=out}
N 420 -170 420 -140 {lab=vss}
N 420 -200 560 -200 {lab=vss}
N 380 -200 340 -200 {lab=gn}
N 960 -530 960 -560 {lab=gp}
N 960 -470 960 -440 {lab=miller_p}
N 960 -440 960 -410 {lab=miller_p}
N 960 -350 960 -320 {lab=out}
N 940 -380 900 -380 {lab=vss}
N 960 -230 960 -260 {lab=gn}
N 960 -170 960 -140 {lab=miller_n}
N 960 -140 960 -110 {lab=miller_n}
N 960 -50 960 -20 {lab=out}
N 940 -80 900 -80 {lab=vss}
C {devices/ipin.sym} 100 -620 0 0 {name=p1 lab=gp}
C {devices/ipin.sym} 100 -590 0 0 {name=p2 lab=gn}
C {devices/opin.sym} 80 -560 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 80 -530 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 80 -500 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MO1
W=231.66
L=0.56
nf=36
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MO2
W=40.12
L=0.25
nf=8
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -500 0 0 {name=C1 model=cap_mim_m3_1 W=23.21 L=23.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 -380 0 0 {name=R1
L=14.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -200 0 0 {name=C2 model=cap_mim_m3_1 W=23.21 L=23.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 -80 0 0 {name=R2
L=14.93
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -460 0 1 {name=p6 lab=vdd}
C {devices/lab_pin.sym} 560 -400 0 1 {name=p7 lab=vdd}
C {devices/lab_pin.sym} 340 -400 0 0 {name=p8 lab=gp}
C {devices/lab_pin.sym} 480 -300 0 1 {name=p9 lab=out}
C {devices/lab_pin.sym} 420 -140 0 1 {name=p10 lab=vss}
C {devices/lab_pin.sym} 560 -200 0 1 {name=p11 lab=vss}
C {devices/lab_pin.sym} 340 -200 0 0 {name=p12 lab=gn}
C {devices/lab_pin.sym} 960 -560 0 0 {name=p13 lab=gp}
C {devices/lab_pin.sym} 960 -440 0 0 {name=p14 lab=miller_p}
C {devices/lab_pin.sym} 960 -320 0 0 {name=p15 lab=out}
C {devices/lab_pin.sym} 900 -380 0 0 {name=p16 lab=vss}
C {devices/lab_pin.sym} 960 -260 0 0 {name=p17 lab=gn}
C {devices/lab_pin.sym} 960 -140 0 0 {name=p18 lab=miller_n}
C {devices/lab_pin.sym} 960 -20 0 0 {name=p19 lab=out}
C {devices/lab_pin.sym} 900 -80 0 0 {name=p20 lab=vss}
