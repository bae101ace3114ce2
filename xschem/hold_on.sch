v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold-on: the amplifier has headroom once VAMP pulls RB a PMOS threshold below VOUT} -300 -860 0 0 0.3 0.3 {}
C {iopin.sym} -300 -760 0 0 {name=p1 lab=VOUT}
C {iopin.sym} 880 -450 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 500 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -660 0 0 {name=RU W=0.35 L=4000 model=res_high_po spiceprefix=X mult=1}
T {3.6 MOhm: 0.25 uA sets the trip} -240 -705 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -660 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 -540 0 0 {name=MD L=1 W=24 nf=4 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {MD: same kind as the prereg diode, isolated p-well on VDD. W = 24 trips} -300 -430 0 0 0.2 0.2 {}
T {0.2 to 0.35 V below the regulated VAMP. With EN low, VOUT sits below VDD} -300 -410 0 0 0.2 0.2 {}
T {and the drain junction of MD conducts through RU (40 nA at 85 C).} -300 -390 0 0 0.2 0.2 {}
C {ipin.sym} -160 -540 0 0 {name=p5 lab=VAMP}
C {lab_pin.sym} 0 -470 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -600 0 0 {name=MP L=1 W=2 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {on once RU drops a PMOS VT} 240 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 200 -480 0 0 {name=MC L=1 W=1 nf=1 model=nfet_05v0_nvt
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {native cascode: READY high is a native VT below VDD} 240 -525 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -480 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -480 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -320 0 0 {name=MS1 L=20 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {six in series: 0.6 to 1 uA} 240 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -320 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -240 0 0 {name=MS2 L=20 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -240 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -160 0 0 {name=MS3 L=20 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -160 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -80 0 0 {name=MS4 L=20 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MS5 L=20 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 80 0 0 {name=MS6 L=20 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 80 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 150 -360 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 700 -400 0 0 {name=l16 sig_type=std_logic lab=READY}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -350 0 0 {name=MI1P L=1 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {threshold near 1 V, over 1 V below READY high} 860 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -150 0 0 {name=MI1N L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -350 0 1 {name=MI1P2 L=1 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1100 -350 0 1 {name=l40 sig_type=std_logic lab=EN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -60 0 0 {name=MI1N2 L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 960 -60 0 0 {name=l41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1000 -150 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {with EN: EN low discharges the arming delay, so every enable arms the ceiling} 780 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 -350 0 0 {name=MH1P L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -350 0 0 {name=MH2P L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 -150 0 0 {name=MH1N L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 -50 0 0 {name=MH2N L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {opin.sym} 1460 -280 0 0 {name=p17 lab=HOLDB}
C {lab_pin.sym} 1200 -150 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -350 0 0 {name=l19 sig_type=std_logic lab=EN}
C {ipin.sym} 1080 -50 0 0 {name=p20 lab=EN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 -350 0 0 {name=MDP L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1600 -250 0 0 {name=RD W=0.35 L=1300 model=res_high_po spiceprefix=X mult=1}
T {with CD: the 1.5 us arming window} 1640 -295 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -250 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 -100 0 0 {name=MDN L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -100 0 0 {name=CD model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {2 pF} 1740 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1830 -350 0 0 {name=MI2P L=1 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {small: its input ramps slowly} 1870 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1830 -150 0 0 {name=MI2N L=1 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2030 -350 0 0 {name=MA1P L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2170 -350 0 0 {name=MA2P L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2030 -150 0 0 {name=MA1N L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2030 -50 0 0 {name=MA2N L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2050 -150 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2150 -350 0 0 {name=l23 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2010 -50 0 0 {name=l24 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 -350 0 0 {name=MI3P L=0.5 W=2 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 -150 0 0 {name=MI3N L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {opin.sym} 2340 100 0 0 {name=p25 lab=ARMB}
C {opin.sym} 2520 -250 0 0 {name=p26 lab=ARM}
C {ipin.sym} 1270 220 0 0 {name=p43 lab=LOWB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1350 160 0 0 {name=MLP L=0.5 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {an inverter} 1390 115 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 100 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1350 280 0 0 {name=MLN L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1470 220 0 0 {name=MRS L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {holds the arming delay} 1400 380 0 0 0.2 0.2 {}
T {discharged while VOUT is low} 1400 398 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1350 430 0 0 {name=MLE L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {no crowbar from a floating LOWB with EN low} 1150 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1330 430 0 0 {name=l61 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1370 280 0 0 {name=l62 sig_type=std_logic lab=VSS}
N -300 -760 0 -760 {lab=}
N 0 -760 220 -760 {lab=}
N 880 -450 1000 -450 {lab=}
N 1000 -450 1060 -450 {lab=}
N 1060 -450 1200 -450 {lab=}
N 1060 -450 1060 -380 {lab=}
N 1060 -350 1060 -380 {lab=}
N 1200 -450 1340 -450 {lab=}
N 1340 -450 1600 -450 {lab=}
N 1600 -450 1850 -450 {lab=}
N 1850 -450 2050 -450 {lab=}
N 2050 -450 2190 -450 {lab=}
N 2190 -450 2400 -450 {lab=}
N -300 500 220 500 {lab=}
N 220 500 1000 500 {lab=}
N 1000 500 1200 500 {lab=}
N 1200 500 1600 500 {lab=}
N 1600 500 1720 500 {lab=}
N 1720 500 1850 500 {lab=}
N 1850 500 2050 500 {lab=}
N 2050 500 2400 500 {lab=}
N 0 -760 0 -690 {lab=}
N -160 -540 -40 -540 {lab=}
N 0 -630 0 -600 {lab=}
N 0 -600 0 -570 {lab=}
N 0 -540 0 -510 {lab=}
N 0 -510 0 -470 {lab=}
N 0 -600 180 -600 {lab=}
N 220 -630 220 -760 {lab=}
N 220 -600 220 -630 {lab=}
N 220 -570 220 -510 {lab=}
N 180 -320 150 -320 {lab=}
N 180 -240 150 -240 {lab=}
N 220 -290 220 -270 {lab=}
N 150 -320 150 -240 {lab=}
N 180 -160 150 -160 {lab=}
N 220 -210 220 -190 {lab=}
N 150 -240 150 -160 {lab=}
N 180 -80 150 -80 {lab=}
N 220 -130 220 -110 {lab=}
N 150 -160 150 -80 {lab=}
N 180 0 150 0 {lab=}
N 220 -50 220 -30 {lab=}
N 150 -80 150 0 {lab=}
N 180 80 150 80 {lab=}
N 220 30 220 50 {lab=}
N 150 0 150 80 {lab=}
N 150 -320 150 -360 {lab=}
N 220 110 220 500 {lab=}
N 220 -450 220 -400 {lab=}
N 220 -400 220 -350 {lab=}
N 220 -400 700 -400 {lab=}
N 700 -400 700 -250 {lab=}
N 700 -250 940 -250 {lab=}
N 1000 -380 1000 -450 {lab=}
N 1000 -350 1000 -380 {lab=}
N 1000 -120 1000 -90 {lab=}
N 1000 -30 1000 500 {lab=}
N 1000 -60 1000 -30 {lab=}
N 1000 -320 1000 -250 {lab=}
N 1000 -250 1000 -180 {lab=}
N 960 -350 940 -350 {lab=}
N 940 -350 940 -250 {lab=}
N 940 -250 940 -150 {lab=}
N 940 -150 960 -150 {lab=}
N 1200 -380 1200 -450 {lab=}
N 1200 -350 1200 -380 {lab=}
N 1340 -380 1340 -450 {lab=}
N 1340 -350 1340 -380 {lab=}
N 1200 -320 1200 -280 {lab=}
N 1340 -320 1340 -280 {lab=}
N 1200 -280 1340 -280 {lab=}
N 1340 -280 1460 -280 {lab=}
N 1200 -280 1200 -180 {lab=}
N 1200 -120 1200 -80 {lab=}
N 1200 -50 1200 -20 {lab=}
N 1200 -20 1200 500 {lab=}
N 1000 -250 1060 -250 {lab=}
N 1060 -250 1120 -250 {lab=}
N 1060 -320 1060 -250 {lab=}
N 1120 -250 1120 -350 {lab=}
N 1120 -350 1160 -350 {lab=}
N 1120 -250 1120 -150 {lab=}
N 1120 -150 1160 -150 {lab=}
N 1120 -150 1120 60 {lab=}
N 1080 -50 1160 -50 {lab=}
N 1600 -380 1600 -450 {lab=}
N 1600 -350 1600 -380 {lab=}
N 1600 -320 1600 -280 {lab=}
N 1600 -100 1600 -70 {lab=}
N 1600 -70 1600 500 {lab=}
N 1600 -220 1600 -180 {lab=}
N 1600 -180 1600 -130 {lab=}
N 1600 -180 1720 -180 {lab=}
N 1720 -180 1720 -130 {lab=}
N 1720 -70 1720 500 {lab=}
N 1120 60 1540 60 {lab=}
N 1540 60 1540 -100 {lab=}
N 1540 -100 1560 -100 {lab=}
N 1540 -100 1540 -350 {lab=}
N 1540 -350 1560 -350 {lab=}
N 1850 -380 1850 -450 {lab=}
N 1850 -350 1850 -380 {lab=}
N 1850 -150 1850 -120 {lab=}
N 1850 -120 1850 500 {lab=}
N 1850 -320 1850 -250 {lab=}
N 1850 -250 1850 -180 {lab=}
N 1720 -180 1790 -180 {lab=}
N 1790 -180 1790 -350 {lab=}
N 1790 -350 1810 -350 {lab=}
N 1790 -180 1790 -150 {lab=}
N 1790 -150 1810 -150 {lab=}
N 2050 -380 2050 -450 {lab=}
N 2050 -350 2050 -380 {lab=}
N 2190 -380 2190 -450 {lab=}
N 2190 -350 2190 -380 {lab=}
N 2050 -320 2050 -280 {lab=}
N 2190 -320 2190 -280 {lab=}
N 2050 -280 2190 -280 {lab=}
N 2190 -280 2340 -280 {lab=}
N 2050 -280 2050 -180 {lab=}
N 2050 -120 2050 -80 {lab=}
N 2050 -50 2050 -20 {lab=}
N 2050 -20 2050 500 {lab=}
N 1850 -250 1970 -250 {lab=}
N 1970 -250 1970 -350 {lab=}
N 1970 -350 2010 -350 {lab=}
N 1970 -250 1970 -150 {lab=}
N 1970 -150 2010 -150 {lab=}
N 2400 -380 2400 -450 {lab=}
N 2400 -350 2400 -380 {lab=}
N 2400 -150 2400 -120 {lab=}
N 2400 -120 2400 500 {lab=}
N 2400 -320 2400 -250 {lab=}
N 2400 -250 2400 -180 {lab=}
N 2340 -280 2340 -350 {lab=}
N 2340 -350 2360 -350 {lab=}
N 2340 -280 2340 -150 {lab=}
N 2340 -150 2360 -150 {lab=}
N 2340 -150 2340 100 {lab=}
N 2400 -250 2520 -250 {lab=}
N 1270 220 1310 220 {lab=}
N 1310 160 1330 160 {lab=}
N 1310 160 1310 220 {lab=}
N 1310 220 1310 280 {lab=}
N 1310 280 1330 280 {lab=}
N 1370 100 1370 130 {lab=}
N 1370 160 1370 130 {lab=}
N 1370 190 1370 220 {lab=}
N 1370 220 1370 250 {lab=}
N 1370 220 1450 220 {lab=}
N 1490 190 1490 -200 {lab=}
N 1490 -200 1600 -200 {lab=}
N 1490 220 1490 250 {lab=}
N 1490 250 1490 340 {lab=}
N 1490 340 1490 500 {lab=}
N 1370 310 1370 400 {lab=}
N 1370 460 1370 500 {lab=}
N 1370 430 1370 460 {lab=}
