v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplitude ceiling while armed: the sink on GATE holds VDD - GNDCP near 1.9 V} -300 -720 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 300 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -500 0 0 {name=p3 lab=ARMB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -500 0 0 {name=MS L=0.5 W=4 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {divider on while armed} -160 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -350 0 0 {name=RA1 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 -350 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 -350 0 0 {name=RA2 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 140 -350 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 -350 0 0 {name=RA3 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -350 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 -350 0 0 {name=RA4 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 -350 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 -350 0 0 {name=RA5 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -350 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -350 0 0 {name=RB1 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -350 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 -350 0 0 {name=RB2 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 -350 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 -350 0 0 {name=RB3 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -350 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {five units above the tap} 0 -445 0 0 0.2 0.2 {}
T {three of L = 50 below: the pair balances at 1.25 V / 0.625 = 2.0 V of amplitude} 800 -445 0 0 0.2 0.2 {}
C {iopin.sym} 1200 -400 0 0 {name=p12 lab=GNDCP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MA L=1 W=20 nf=2 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {pair in weak inversion compares the tap with REFN} 1440 -245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -200 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 -200 0 1 {name=MB L=1 W=20 nf=2 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1660 -200 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {ipin.sym} 1780 -200 0 1 {name=p15 lab=REFN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 0 0 0 {name=MT L=2 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {tail, mirror of the bias} 1560 -45 0 0 0.2 0.2 {}
C {ipin.sym} 1420 100 0 0 {name=p16 lab=ARM}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 -500 0 1 {name=ML L=1 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 -500 0 0 {name=MP L=1 W=2 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {mirror x2} 1920 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 0 0 0 {name=MD L=1 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 120 0 0 {name=MMO L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {sink held off while disarmed} 2020 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 0 0 0 {name=MK L=1 W=4 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {x4: sink of up to eight tail currents, enough at fast, hot and 2.7 V} 2300 -45 0 0 0.2 0.2 {}
C {opin.sym} 2360 -200 0 0 {name=p17 lab=GATE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 100 0 0 {name=MTS L=0.5 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {off while disarmed} 1560 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1230 -500 0 0 {name=MTB L=4 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {half the hold-on's current, so the sink tracks it} 1000 -545 0 0 0.2 0.2 {}
C {lab_pin.sym} 1210 -500 0 0 {name=l21 sig_type=std_logic lab=ARMB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1230 30 0 0 {name=MTD L=2 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -400 -600 -180 -600 {lab=}
N -180 -600 1420 -600 {lab=}
N 1420 -600 1660 -600 {lab=}
N 1660 -600 1900 -600 {lab=}
N -400 300 1540 300 {lab=}
N 1540 300 1900 300 {lab=}
N 1900 300 2000 300 {lab=}
N 2000 300 2280 300 {lab=}
N -300 -500 -260 -500 {lab=}
N -260 -500 -220 -500 {lab=}
N -180 -600 -180 -530 {lab=}
N -180 -500 -180 -530 {lab=}
N -180 -470 -180 -400 {lab=}
N -180 -400 0 -400 {lab=}
N 0 -400 0 -380 {lab=}
N 0 -320 0 -300 {lab=}
N 0 -300 160 -300 {lab=}
N 160 -300 160 -320 {lab=}
N 160 -380 160 -400 {lab=}
N 160 -400 320 -400 {lab=}
N 320 -400 320 -380 {lab=}
N 320 -320 320 -300 {lab=}
N 320 -300 480 -300 {lab=}
N 480 -300 480 -320 {lab=}
N 480 -380 480 -400 {lab=}
N 480 -400 640 -400 {lab=}
N 640 -400 640 -380 {lab=}
N 640 -320 640 -300 {lab=}
N 640 -300 720 -300 {lab=}
N 720 -300 800 -300 {lab=}
N 800 -300 800 -320 {lab=}
N 800 -380 800 -400 {lab=}
N 800 -400 960 -400 {lab=}
N 960 -400 960 -380 {lab=}
N 960 -320 960 -300 {lab=}
N 960 -300 1120 -300 {lab=}
N 1120 -300 1120 -320 {lab=}
N 1120 -380 1120 -400 {lab=}
N 1120 -400 1200 -400 {lab=}
N 720 -300 720 -200 {lab=}
N 720 -200 1380 -200 {lab=}
N 1420 -600 1420 -230 {lab=}
N 1420 -170 1420 -120 {lab=}
N 1420 -120 1540 -120 {lab=}
N 1660 -170 1660 -120 {lab=}
N 1660 -120 1540 -120 {lab=}
N 1540 -120 1540 -30 {lab=}
N 1700 -200 1780 -200 {lab=}
N 1420 100 1500 100 {lab=}
N 1540 30 1540 70 {lab=}
N 1540 130 1540 300 {lab=}
N 1540 100 1540 130 {lab=}
N 1660 -600 1660 -530 {lab=}
N 1660 -500 1660 -530 {lab=}
N 1660 -470 1660 -420 {lab=}
N 1660 -420 1660 -230 {lab=}
N 1700 -500 1780 -500 {lab=}
N 1780 -500 1860 -500 {lab=}
N 1780 -500 1780 -420 {lab=}
N 1780 -420 1660 -420 {lab=}
N 1900 -600 1900 -530 {lab=}
N 1900 -500 1900 -530 {lab=}
N 1900 -470 1900 -100 {lab=}
N 1900 -100 1900 -60 {lab=}
N 1900 -60 1900 -30 {lab=}
N 1860 0 1840 0 {lab=}
N 1840 0 1840 -60 {lab=}
N 1840 -60 1900 -60 {lab=}
N 1900 0 1900 30 {lab=}
N 1900 30 1900 300 {lab=}
N 1900 -100 2000 -100 {lab=}
N 2000 -100 2220 -100 {lab=}
N 2220 -100 2220 0 {lab=}
N 2220 0 2240 0 {lab=}
N 2000 90 2000 -100 {lab=}
N 2000 120 2000 150 {lab=}
N 2000 150 2000 300 {lab=}
N -260 -500 -260 200 {lab=}
N -260 200 1940 200 {lab=}
N 1940 200 1940 120 {lab=}
N 1940 120 1960 120 {lab=}
N 2280 -30 2280 -200 {lab=}
N 2280 -200 2360 -200 {lab=}
N 2280 0 2280 30 {lab=}
N 2280 30 2280 300 {lab=}
N 1250 -600 1250 -530 {lab=}
N 1250 -500 1250 -530 {lab=}
N 1250 -470 1250 0 {lab=}
N 1250 0 1500 0 {lab=}
N 1210 30 1210 0 {lab=}
N 1210 0 1250 0 {lab=}
N 1250 60 1250 300 {lab=}
N 1250 30 1250 60 {lab=}
