v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pull-up chain} -40 -470 0 0 0.3 0.3 {}
T {first stage, small load on phase_gen} -60 -230 0 0 0.2 0.2 {}
T {strong pull-up turns the PMOS off fast} 240 -230 0 0 0.2 0.2 {}
T {pull-down chain} -40 -130 0 0 0.3 0.3 {}
T {first stage, small load on phase_gen} -60 110 0 0 0.2 0.2 {}
T {fast rise for the low-overdrive pull-down} 240 110 0 0 0.2 0.2 {}
T {split output stage} 660 -470 0 0 0.3 0.3 {}
T {about 140 Ohm at ss_cold, small against the 1 kOhm pump switch} 660 -340 0 0 0.2 0.2 {}
T {about 130 Ohm with 1.25 V of gate drive at ss_cold} 660 -140 0 0 0.2 0.2 {}
T {isolated p-well of the pull-down} 1600 -470 0 0 0.3 0.3 {}
T {p-well 16 x 12 um, kept out of the netlist} 1650 -370 0 0 0.2 0.2 {}
T {The kit model gives this junction about 2e11 S of series conductance, and its round-off} 1600 -300 0 0 0.2 0.2 {}
T {puts about 100 uA of false current on GNDCP. It adds at most 70 fF across the GNDCP decoupling.} 1600 -285 0 0 0.2 0.2 {}
T {deep n-well 22 x 18 um} 1650 -210 0 0 0.2 0.2 {}
T {wire load} 1600 -130 0 0 0.3 0.3 {}
T {OUT includes the route to the pump capacitor} 1600 0 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=GNDCP}
C {devices/ipin.sym} -200 -310 0 0 {name=p4 lab=PU}
C {devices/ipin.sym} -200 -280 0 0 {name=p5 lab=PD}
C {devices/opin.sym} -200 -250 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l2 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l4 sig_type=std_logic lab=PU}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -280 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 -310 0 1 {name=l5 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l8 sig_type=std_logic lab=PU}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=M3
L=0.5
W=4.5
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
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l10 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l12 sig_type=std_logic lab=pu_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -280 0 0 {name=M4
L=0.5
W=1.5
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
C {devices/lab_pin.sym} 320 -310 0 1 {name=l13 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l16 sig_type=std_logic lab=pu_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=M5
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
C {devices/lab_pin.sym} 20 -90 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l18 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l20 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=M6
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l21 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 20 90 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 60 0 0 {name=l24 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -60 0 0 {name=M7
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
C {devices/lab_pin.sym} 320 -90 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l26 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l28 sig_type=std_logic lab=pd_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 60 0 0 {name=M8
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
C {devices/lab_pin.sym} 320 30 0 1 {name=l29 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 320 90 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 60 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 60 0 0 {name=l32 sig_type=std_logic lab=pd_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -400 0 0 {name=M9
L=0.5
W=56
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
C {devices/lab_pin.sym} 720 -430 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l36 sig_type=std_logic lab=gate_p}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -200 0 0 {name=M10
L=0.5
W=80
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
C {devices/lab_pin.sym} 720 -230 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l38 sig_type=std_logic lab=GNDCP}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l39 sig_type=std_logic lab=GNDCP}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l40 sig_type=std_logic lab=gate_n}
C {sky130_fd_pr/diode.sym} 1620 -360 0 0 {name=D1
model=model__parasitic__diode_pw2dn
area=192
perim=56
spiceprefix=X
spice_ignore=true
}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l41 sig_type=std_logic lab=GNDCP}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/diode.sym} 1620 -200 0 0 {name=D2
model=model__parasitic__diode_ps2dn
area=396
perim=80
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 1620 -60 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l45 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1740 -60 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 1740 -90 0 1 {name=l47 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1740 -30 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1860 -60 0 0 {name=C3 m=1 value=20f}
C {devices/lab_pin.sym} 1860 -90 0 1 {name=l49 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1860 -30 0 1 {name=l50 sig_type=std_logic lab=VSS}
