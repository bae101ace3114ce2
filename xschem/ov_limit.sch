v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VAMP}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=X}
C {iopin.sym} -200 -480 0 0 {name=p4 lab=VDD}
C {opin.sym} -200 -440 0 0 {name=p5 lab=GATE}
C {ipin.sym} -200 -400 0 0 {name=p6 lab=EN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -600 0 0 {name=M3
L=0.5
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
C {lab_pin.sym} 1240 -630 0 1 {name=l9 sig_type=std_logic lab=R2}
C {lab_pin.sym} 1200 -600 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1240 -570 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 -600 0 0 {name=M4
L=2
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1800 -630 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 -600 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1800 -570 0 1 {name=l15 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1800 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {bias from VDD, not VAMP} 1820 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -380 0 0 {name=M5
L=2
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
C {lab_pin.sym} 120 -410 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -380 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 120 -350 0 1 {name=l19 sig_type=std_logic lab=BN}
C {lab_pin.sym} 120 -380 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {one quarter of M4} 140 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -380 0 0 {name=M6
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
C {lab_pin.sym} 680 -410 0 1 {name=l21 sig_type=std_logic lab=BN}
C {lab_pin.sym} 640 -380 0 0 {name=l22 sig_type=std_logic lab=BN}
C {lab_pin.sym} 680 -350 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -380 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {bias unit} 700 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -380 0 0 {name=M7
L=4
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1240 -410 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1200 -380 0 0 {name=l26 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1240 -350 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 -380 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {tail, two units} 1260 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 -380 0 0 {name=M8
L=2
W=4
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
C {lab_pin.sym} 1800 -410 0 1 {name=l29 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1760 -380 0 0 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} 1800 -350 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1800 -380 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {pair 2:6 in weak inversion sets the 70 mV offset} 1820 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -160 0 0 {name=M9
L=2
W=12
nf=6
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
C {lab_pin.sym} 120 -190 0 1 {name=l33 sig_type=std_logic lab=N2}
C {lab_pin.sym} 80 -160 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -130 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -160 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -160 0 0 {name=M10
L=3
W=0.7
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
C {lab_pin.sym} 680 -190 0 1 {name=l37 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 640 -160 0 0 {name=l38 sig_type=std_logic lab=N2}
C {lab_pin.sym} 680 -130 0 1 {name=l39 sig_type=std_logic lab=N1}
C {lab_pin.sym} 680 -160 0 1 {name=l40 sig_type=std_logic lab=VAMP}
T {long load for matching} 700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 -160 0 0 {name=M11
L=3
W=0.7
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
C {lab_pin.sym} 1240 -190 0 1 {name=l41 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 1200 -160 0 0 {name=l42 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1240 -130 0 1 {name=l43 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1240 -160 0 1 {name=l44 sig_type=std_logic lab=VAMP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 -160 0 0 {name=M12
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1800 -190 0 1 {name=l45 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 1760 -160 0 0 {name=l46 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1800 -130 0 1 {name=l47 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1800 -160 0 1 {name=l48 sig_type=std_logic lab=VAMP}
T {small gate on N1 for speed} 1820 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 60 0 0 {name=M13
L=8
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
C {lab_pin.sym} 120 30 0 1 {name=l49 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 80 60 0 0 {name=l50 sig_type=std_logic lab=BN}
C {lab_pin.sym} 120 90 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {half unit} 140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 60 0 0 {name=M14
L=2
W=0.42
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
C {lab_pin.sym} 680 30 0 1 {name=l53 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 640 60 0 0 {name=l54 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 680 90 0 1 {name=l55 sig_type=std_logic lab=NB}
C {lab_pin.sym} 680 60 0 1 {name=l56 sig_type=std_logic lab=VAMP}
T {weak, so the threshold sits near 1 V} 700 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 60 0 0 {name=M15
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
C {lab_pin.sym} 1240 30 0 1 {name=l57 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1200 60 0 0 {name=l58 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1240 90 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 60 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 60 0 0 {name=M16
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1800 30 0 1 {name=l61 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 1760 60 0 0 {name=l62 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1800 90 0 1 {name=l63 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1800 60 0 1 {name=l64 sig_type=std_logic lab=VAMP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 280 0 0 {name=M17
L=0.5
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
C {lab_pin.sym} 120 250 0 1 {name=l65 sig_type=std_logic lab=PD}
C {lab_pin.sym} 80 280 0 0 {name=l66 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 310 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 280 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 280 0 0 {name=M18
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
C {lab_pin.sym} 680 250 0 1 {name=l69 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 640 280 0 0 {name=l70 sig_type=std_logic lab=PD}
C {lab_pin.sym} 680 310 0 1 {name=l71 sig_type=std_logic lab=DN}
C {lab_pin.sym} 680 280 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {near 1 mA at 1.5 V} 700 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 280 0 0 {name=M19
L=1
W=0.42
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
C {lab_pin.sym} 1240 250 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 280 0 0 {name=l74 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1240 310 0 1 {name=l75 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1240 280 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 280 0 0 {name=M20
L=1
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
C {lab_pin.sym} 1800 250 0 1 {name=l77 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1760 280 0 0 {name=l78 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1800 310 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 280 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 500 0 0 {name=M21
L=1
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
C {lab_pin.sym} 120 470 0 1 {name=l81 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 80 500 0 0 {name=l82 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 120 530 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 500 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {holds the pull-down off with EN low} 140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 500 0 0 {name=M22
L=1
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
C {lab_pin.sym} 680 470 0 1 {name=l85 sig_type=std_logic lab=BN}
C {lab_pin.sym} 640 500 0 0 {name=l86 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 680 530 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 500 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {capa.sym} 1220 500 0 0 {name=C1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1220 470 0 0 {name=l89 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 530 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {wire load} 1260 540 0 0 0.2 0.2 {}
C {capa.sym} 1780 500 0 0 {name=C2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1780 470 0 0 {name=l91 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1780 530 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {wire load} 1820 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 500 0 0 {name=MDN L=1 W=40 nf=4 model=nfet_g5v0d10v5
}
C {lab_pin.sym} 3020 470 0 1 {name=l_MDN_d lab=DN}
C {lab_pin.sym} 2980 500 0 0 {name=l_MDN_g lab=DN}
C {lab_pin.sym} 3020 530 0 1 {name=l_MDN_s lab=VSS}
C {lab_pin.sym} 3020 500 0 1 {name=l_MDN_b lab=VSS}
T {pulls GATE only to one pass-device VGS, near its operating point} 3040 470 0 0 0.2 0.2 {}
T {so the loop resumes from there after a trip} 3040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -650 0 0 {name=RB W=0.35 L=1500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -680 0 1 {name=l_RB_p lab=PB}
C {lab_pin.sym} 100 -620 0 1 {name=l_RB_m lab=R2}
C {lab_pin.sym} 80 -650 0 0 {name=l_RB_b lab=VSS}
T {reference, 1.5 MOhm: 1.6 uA at tt} 140 -700 0 0 0.2 0.2 {}
