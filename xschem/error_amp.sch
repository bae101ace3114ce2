v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VAMP}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -440 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 -400 0 0 {name=p6 lab=EN}
C {sky130_fd_pr/res_high_po.sym} 100 -600 0 0 {name=R1
W=0.35
L=6800
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -630 0 0 {name=l1 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 100 -570 0 0 {name=l2 sig_type=std_logic lab=BN}
C {lab_pin.sym} 80 -600 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {0.5 uA from VAMP, so gm1 x Rz holds over corners} 140 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -600 0 0 {name=M1
L=4
W=2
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
C {lab_pin.sym} 680 -630 0 1 {name=l4 sig_type=std_logic lab=BN}
C {lab_pin.sym} 640 -600 0 0 {name=l5 sig_type=std_logic lab=BN}
C {lab_pin.sym} 680 -570 0 1 {name=l6 sig_type=std_logic lab=S1}
C {lab_pin.sym} 680 -600 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {bias unit} 700 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -600 0 0 {name=M2
L=0.5
W=1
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
C {lab_pin.sym} 1240 -630 0 1 {name=l8 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1200 -600 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1240 -570 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 -600 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {one EN switch per branch, no sneak path with EN low} 1260 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 -600 0 0 {name=M3
L=4
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1800 -630 0 1 {name=l12 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1760 -600 0 0 {name=l13 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1800 -570 0 1 {name=l14 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1800 -600 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {tail, eight units: 4 uA, 2 V/us into Cc} 1820 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -380 0 0 {name=M4
L=0.5
W=1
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
C {lab_pin.sym} 120 -410 0 1 {name=l16 sig_type=std_logic lab=S3}
C {lab_pin.sym} 80 -380 0 0 {name=l17 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 -350 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -380 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -380 0 0 {name=M5
L=2
W=20
nf=2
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
C {lab_pin.sym} 680 -410 0 1 {name=l20 sig_type=std_logic lab=N1}
C {lab_pin.sym} 640 -380 0 0 {name=l21 sig_type=std_logic lab=INP}
C {lab_pin.sym} 680 -350 0 1 {name=l22 sig_type=std_logic lab=SA}
C {lab_pin.sym} 680 -380 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {weak inversion, offset sigma about 2.3 mV} 700 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -380 0 0 {name=M6
L=2
W=20
nf=2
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
C {lab_pin.sym} 1240 -410 0 1 {name=l24 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1200 -380 0 0 {name=l25 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1240 -350 0 1 {name=l26 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1240 -380 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 -380 0 0 {name=M7
L=8
W=4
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
C {lab_pin.sym} 1800 -410 0 1 {name=l28 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 1760 -380 0 0 {name=l29 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1800 -350 0 1 {name=l30 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1800 -380 0 1 {name=l31 sig_type=std_logic lab=VAMP}
T {small gate area keeps the mirror pole above 10 MHz} 1820 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -160 0 0 {name=M8
L=8
W=4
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
C {lab_pin.sym} 120 -190 0 1 {name=l32 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 80 -160 0 0 {name=l33 sig_type=std_logic lab=N2}
C {lab_pin.sym} 120 -130 0 1 {name=l34 sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 -160 0 1 {name=l35 sig_type=std_logic lab=VAMP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -160 0 0 {name=M18
L=0.5
W=8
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
C {lab_pin.sym} 680 -190 0 1 {name=l36 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 640 -160 0 0 {name=l37 sig_type=std_logic lab=BN}
C {lab_pin.sym} 680 -130 0 1 {name=l38 sig_type=std_logic lab=S9}
C {lab_pin.sym} 680 -160 0 1 {name=l39 sig_type=std_logic lab=VAMP}
T {off with EN low, as BN then rises to VAMP} 700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 -160 0 0 {name=M9
L=1
W=2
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
C {lab_pin.sym} 1240 -190 0 1 {name=l40 sig_type=std_logic lab=S9}
C {lab_pin.sym} 1200 -160 0 0 {name=l41 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1240 -130 0 1 {name=l42 sig_type=std_logic lab=N9}
C {lab_pin.sym} 1240 -160 0 1 {name=l43 sig_type=std_logic lab=VAMP}
T {output current into the pass replica, up to about 60 uA} 1260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1780 -160 0 0 {name=M10
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
C {lab_pin.sym} 1800 -190 0 1 {name=l44 sig_type=std_logic lab=N9}
C {lab_pin.sym} 1760 -160 0 0 {name=l45 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 1800 -130 0 1 {name=l46 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1800 -160 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {blocks the drain diode of M9 while VAMP is low} 1820 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 60 0 0 {name=M11
L=4
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 30 0 1 {name=l48 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 60 0 0 {name=l49 sig_type=std_logic lab=BN}
C {lab_pin.sym} 120 90 0 1 {name=l50 sig_type=std_logic lab=S11}
C {lab_pin.sym} 120 60 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {sink, four units: the pass turns fully off} 140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 60 0 0 {name=M12
L=0.5
W=2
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
C {lab_pin.sym} 680 30 0 1 {name=l52 sig_type=std_logic lab=S11}
C {lab_pin.sym} 640 60 0 0 {name=l53 sig_type=std_logic lab=EN}
C {lab_pin.sym} 680 90 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 60 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 60 0 0 {name=M13
L=3
W=0.42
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
C {lab_pin.sym} 1240 30 0 1 {name=l56 sig_type=std_logic lab=CQ}
C {lab_pin.sym} 1200 60 0 0 {name=l57 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 90 0 1 {name=l58 sig_type=std_logic lab=CL}
C {lab_pin.sym} 1240 60 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {clamp stack, OUT near 2.3 V} 1260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 60 0 0 {name=M14
L=3
W=0.42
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
C {lab_pin.sym} 1800 30 0 1 {name=l60 sig_type=std_logic lab=CL}
C {lab_pin.sym} 1760 60 0 0 {name=l61 sig_type=std_logic lab=CL}
C {lab_pin.sym} 1800 90 0 1 {name=l62 sig_type=std_logic lab=S14}
C {lab_pin.sym} 1800 60 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 280 0 0 {name=M15
L=0.5
W=1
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
C {lab_pin.sym} 120 250 0 1 {name=l64 sig_type=std_logic lab=S14}
C {lab_pin.sym} 80 280 0 0 {name=l65 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 310 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 280 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 280 0 0 {name=M16
L=1
W=1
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
C {lab_pin.sym} 680 250 0 1 {name=l68 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 640 280 0 0 {name=l69 sig_type=std_logic lab=CQ}
C {lab_pin.sym} 680 310 0 1 {name=l70 sig_type=std_logic lab=CQ}
C {lab_pin.sym} 680 280 0 1 {name=l71 sig_type=std_logic lab=VAMP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 280 0 0 {name=M17
L=1
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1240 250 0 1 {name=l72 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 1200 280 0 0 {name=l73 sig_type=std_logic lab=CQ}
C {lab_pin.sym} 1240 310 0 1 {name=l74 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1240 280 0 1 {name=l75 sig_type=std_logic lab=VAMP}
T {lifts N1, so Cc does not wind up} 1260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 280 0 0 {name=R2
W=1
L=1040
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1780 250 0 0 {name=l76 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1780 310 0 0 {name=l77 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 1760 280 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {Rz 340 kOhm: zero near 120 kHz} 1820 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 500 0 0 {name=C1 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 470 0 0 {name=l79 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 100 530 0 0 {name=l80 sig_type=std_logic lab=VAMP}
T {Cc 3.9 pF to VAMP: the integrator} 140 540 0 0 0.2 0.2 {}
C {capa.sym} 660 500 0 0 {name=C2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 660 470 0 0 {name=l81 sig_type=std_logic lab=N1}
C {lab_pin.sym} 660 530 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {wire load} 700 540 0 0 0.2 0.2 {}
C {capa.sym} 1220 500 0 0 {name=C3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1220 470 0 0 {name=l83 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 530 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {wire load} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -250 0 0 {name=RDA W=1 L=720 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -280 0 1 {name=l_RDA_p lab=SA}
C {lab_pin.sym} 500 -220 0 1 {name=l_RDA_m lab=TAIL}
C {lab_pin.sym} 480 -250 0 0 {name=l_RDA_b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 -250 0 0 {name=RDB W=1 L=720 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -280 0 1 {name=l_RDB_p lab=SB}
C {lab_pin.sym} 1400 -220 0 1 {name=l_RDB_m lab=TAIL}
C {lab_pin.sym} 1380 -250 0 0 {name=l_RDB_b lab=VSS}
T {source degeneration, 230 kOhm each} 520 -200 0 0 0.2 0.2 {}
T {gm1 falls to about 4 uS at 4 uA, for slew} 520 -180 0 0 0.2 0.2 {}
