v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -150 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -150 240 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 800 100 0 0 {name=p3 lab=GNDCP}
C {devices/ipin.sym} -140 -80 0 0 {name=p4 lab=PU}
C {devices/ipin.sym} 1760 -80 0 0 {name=p5 lab=PD}
C {devices/opin.sym} 880 -80 0 0 {name=p6 lab=OUT}
T {pull-up chain} -40 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -180 0 0 {name=M1
L=0.5
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 20 0 0 {name=M2
L=0.5
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {first stage, small load on phase_gen} 30 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -180 0 0 {name=M3
L=0.5
W=3.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 20 0 0 {name=M4
L=0.5
W=1.1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {strong pull-up turns the PMOS off fast} 330 -265 0 0 0.2 0.2 {}
T {scaled with the output PMOS} 330 -245 0 0 0.2 0.2 {}
T {pull-down chain} 1300 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -180 0 1 {name=M7
L=0.5
W=9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 20 0 1 {name=M8
L=0.5
W=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {fast rise for the low-overdrive pull-down} 1310 -265 0 0 0.2 0.2 {}
T {M8 in the isolated p-well: the gate swings from GNDCP,} 1160 110 0 0 0.2 0.2 {}
T {not VSS, which halves its charge} 1160 128 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 90 0 1 {name=l2 sig_type=std_logic lab=GNDCP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -180 0 1 {name=M5
L=0.5
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 20 0 1 {name=M6
L=0.5
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {first stage, small load on phase_gen} 1610 -265 0 0 0.2 0.2 {}
T {split output stage} 700 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -180 0 0 {name=M9
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 20 0 1 {name=M10
L=0.5
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {4.4 ns rise into the pump capacitor at ss_cold, 5 ns allowed} 820 -265 0 0 0.2 0.2 {}
T {4.2 ns fall with 1.25 V of gate drive at ss_cold} 855 -55 0 0 0.2 0.2 {}
T {isolated p-well of the pull-down} 1860 -350 0 0 0.3 0.3 {}
T {The kit model gives this junction about 2e11 S of series conductance, and its round-off} 2270 -80 0 0 0.2 0.2 {}
T {puts about 100 uA of false current on GNDCP. It adds at most 70 fF across the GNDCP decoupling.} 2270 -65 0 0 0.2 0.2 {}
T {its deep n-well against the substrate is in driver_wells, beside the drivers} 1860 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2250 0 0 0 {name=D1
model=model__parasitic__diode_pw2dn
area=136
perim=47
spiceprefix=X
spice_ignore=true
}
T {p-well 11.9 x 11.4 um, kept out of the netlist} 2270 -105 0 0 0.2 0.2 {}
C {lab_pin.sym} 2290 80 0 1 {name=l1 sig_type=std_logic lab=GNDCP}
N 20 -210 20 -180 {lab=}
N 20 20 20 50 {lab=}
N -40 -180 -20 -180 {lab=}
N -40 -180 -40 -80 {lab=}
N -40 -80 -40 20 {lab=}
N -40 20 -20 20 {lab=}
N 20 -150 20 -80 {lab=}
N 20 -80 20 -10 {lab=}
N 20 -300 20 -210 {lab=}
N 20 50 20 240 {lab=}
N 320 -210 320 -180 {lab=}
N 320 20 320 50 {lab=}
N 260 -180 280 -180 {lab=}
N 260 -180 260 -80 {lab=}
N 260 -80 260 20 {lab=}
N 260 20 280 20 {lab=}
N 320 -150 320 -80 {lab=}
N 320 -80 320 -10 {lab=}
N 320 -300 320 -210 {lab=}
N 320 50 320 240 {lab=}
N -140 -80 -40 -80 {lab=}
N 20 -80 260 -80 {lab=}
N 1300 -210 1300 -180 {lab=}
N 1300 20 1300 50 {lab=}
N 1340 -180 1360 -180 {lab=}
N 1360 -180 1360 -80 {lab=}
N 1360 -80 1360 20 {lab=}
N 1340 20 1360 20 {lab=}
N 1300 -150 1300 -80 {lab=}
N 1300 -80 1300 -10 {lab=}
N 1300 -300 1300 -210 {lab=}
N 1300 50 1300 90 {lab=}
N 1600 -210 1600 -180 {lab=}
N 1600 20 1600 50 {lab=}
N 1640 -180 1660 -180 {lab=}
N 1660 -180 1660 -80 {lab=}
N 1660 -80 1660 20 {lab=}
N 1640 20 1660 20 {lab=}
N 1600 -150 1600 -80 {lab=}
N 1600 -80 1600 -10 {lab=}
N 1600 -300 1600 -210 {lab=}
N 1600 50 1600 240 {lab=}
N 1660 -80 1760 -80 {lab=}
N 1360 -80 1600 -80 {lab=}
N 800 -210 800 -180 {lab=}
N 800 -300 800 -210 {lab=}
N 800 20 800 50 {lab=}
N 800 -150 800 -80 {lab=}
N 800 -80 800 -10 {lab=}
N 320 -80 550 -80 {lab=}
N 550 -180 550 -80 {lab=}
N 550 -180 760 -180 {lab=}
N 840 20 1000 20 {lab=}
N 1000 20 1120 20 {lab=}
N 1120 -80 1120 20 {lab=}
N 1120 -80 1300 -80 {lab=}
N 800 -80 880 -80 {lab=}
N 800 50 800 100 {lab=}
N 2250 -300 2250 -30 {lab=}
N 2250 30 2250 80 {lab=}
N 2250 80 2290 80 {lab=}
N -150 -300 20 -300 {lab=}
N 20 -300 320 -300 {lab=}
N 320 -300 800 -300 {lab=}
N 800 -300 1300 -300 {lab=}
N 1300 -300 1600 -300 {lab=}
N 1600 -300 1900 -300 {lab=}
N 1900 -300 2250 -300 {lab=}
N -150 240 20 240 {lab=}
N 20 240 320 240 {lab=}
N 320 240 550 240 {lab=}
N 550 240 620 240 {lab=}
N 620 240 1000 240 {lab=}
N 1000 240 1300 240 {lab=}
N 1300 240 1600 240 {lab=}
