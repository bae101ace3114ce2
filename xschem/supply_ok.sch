v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable held off after the supply dips below its range} -300 -520 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 0 0 0 {name=p3 lab=EN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=MIP L=0.5 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=MIN L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -250 0 0 {name=MCH L=20 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {about 1.5 uA into P while enabled;} 260 -315 0 0 0.2 0.2 {}
T {its drain junction lets P follow VDD down} 260 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 150 0 0 {name=CP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF: about 0.25 us held off after a dip to 1 V} 380 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -250 0 0 {name=MT1P L=0.5 W=2 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {switches near 0.65 VDD} 840 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 250 0 0 {name=MT1N L=2 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -280 0 0 {name=MNP1 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {EN and P charged} 1140 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -130 0 0 {name=MNP2 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 250 0 0 {name=MNN2 L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 250 0 0 {name=MNN1 L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -250 0 0 {name=MB1P L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 250 0 0 {name=MB1N L=0.5 W=0.5 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 -250 0 0 {name=MB2P L=0.5 W=4 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {drives the rail's enable net} 1720 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 250 0 0 {name=MB2N L=0.5 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {opin.sym} 1840 0 0 0 {name=p5 lab=ENI}
N -300 -400 20 -400 {lab=}
N 20 -400 240 -400 {lab=}
N 240 -400 820 -400 {lab=}
N 820 -400 1120 -400 {lab=}
N 1120 -400 1520 -400 {lab=}
N 1520 -400 1700 -400 {lab=}
N -300 400 20 400 {lab=}
N 20 400 360 400 {lab=}
N 360 400 820 400 {lab=}
N 820 400 1120 400 {lab=}
N 1120 400 1320 400 {lab=}
N 1320 400 1520 400 {lab=}
N 1520 400 1700 400 {lab=}
N 20 -400 20 -280 {lab=}
N 20 -250 20 -280 {lab=}
N 240 -400 240 -280 {lab=}
N 240 -250 240 -280 {lab=}
N 820 -400 820 -280 {lab=}
N 820 -250 820 -280 {lab=}
N 1520 -400 1520 -280 {lab=}
N 1520 -250 1520 -280 {lab=}
N 1700 -400 1700 -280 {lab=}
N 1700 -250 1700 -280 {lab=}
N 1120 -400 1120 -310 {lab=}
N 1120 -280 1120 -310 {lab=}
N 20 280 20 400 {lab=}
N 20 250 20 280 {lab=}
N 820 280 820 400 {lab=}
N 820 250 820 280 {lab=}
N 1120 280 1120 400 {lab=}
N 1120 250 1120 280 {lab=}
N 1320 280 1320 400 {lab=}
N 1320 250 1320 280 {lab=}
N 1520 280 1520 400 {lab=}
N 1520 250 1520 280 {lab=}
N 1700 280 1700 400 {lab=}
N 1700 250 1700 280 {lab=}
N -160 0 -60 0 {lab=}
N -60 0 -60 -250 {lab=}
N -60 -250 -20 -250 {lab=}
N -60 0 -60 250 {lab=}
N -60 250 -20 250 {lab=}
N 20 -220 20 0 {lab=}
N 20 0 20 220 {lab=}
N 20 0 140 0 {lab=}
N 140 -340 140 -250 {lab=}
N 140 -250 140 0 {lab=}
N 140 0 140 340 {lab=}
N 140 -250 200 -250 {lab=}
N 140 -340 1040 -340 {lab=}
N 1040 -340 1040 -280 {lab=}
N 1040 -280 1080 -280 {lab=}
N 140 340 1260 340 {lab=}
N 1260 340 1260 250 {lab=}
N 1260 250 1280 250 {lab=}
N 240 -220 240 0 {lab=}
N 240 0 360 0 {lab=}
N 360 0 360 120 {lab=}
N 360 180 360 400 {lab=}
N 360 0 740 0 {lab=}
N 740 0 740 -250 {lab=}
N 740 -250 780 -250 {lab=}
N 740 0 740 250 {lab=}
N 740 250 780 250 {lab=}
N 820 -220 820 0 {lab=}
N 820 0 820 220 {lab=}
N 820 0 1000 0 {lab=}
N 1000 0 1000 -130 {lab=}
N 1000 -130 1080 -130 {lab=}
N 1000 0 1000 250 {lab=}
N 1000 250 1080 250 {lab=}
N 1120 -250 1120 -160 {lab=}
N 1120 -100 1120 0 {lab=}
N 1120 0 1120 220 {lab=}
N 1120 0 1320 0 {lab=}
N 1320 0 1320 220 {lab=}
N 1320 0 1440 0 {lab=}
N 1440 0 1440 -250 {lab=}
N 1440 -250 1480 -250 {lab=}
N 1440 0 1440 250 {lab=}
N 1440 250 1480 250 {lab=}
N 1520 -220 1520 0 {lab=}
N 1520 0 1520 220 {lab=}
N 1520 0 1640 0 {lab=}
N 1640 0 1640 -250 {lab=}
N 1640 -250 1660 -250 {lab=}
N 1640 0 1640 250 {lab=}
N 1640 250 1660 250 {lab=}
N 1700 -220 1700 0 {lab=}
N 1700 0 1700 220 {lab=}
N 1700 0 1840 0 {lab=}
