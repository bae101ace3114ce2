v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {over-voltage limiter: while armed, pulls GATE to VSS once X is above VDD} -760 -920 0 0 0.3 0.3 {}
C {iopin.sym} -760 -760 0 0 {name=p1 lab=VAMP}
C {iopin.sym} -760 440 0 0 {name=p2 lab=VSS}
C {iopin.sym} -760 -480 0 0 {name=p3 lab=VDD}
C {ipin.sym} -760 -420 0 0 {name=p4 lab=ARM}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -580 -660 0 0 {name=MH2 L=1 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {weaker than the nmos, so ARM flips the latch} -840 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -580 -480 0 0 {name=MH4 L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {pulls HB low through ARM} -810 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -320 -660 0 1 {name=MH1 L=1 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -360 -480 0 0 {name=MH3 L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} -560 -480 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 -660 0 0 {name=MPC L=0.5 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {recharges RBOT when ARM falls} -100 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 -660 0 0 {name=RB W=0.35 L=10000 model=res_high_po spiceprefix=X mult=1}
T {10 MOhm: 0.33 uA at tt} 160 -705 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -660 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -480 0 0 {name=MBS L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 80 -480 0 0 {name=l7 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 120 -480 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -260 0 0 {name=MBD L=4 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {bias diode} -70 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 -260 0 1 {name=MBO L=4 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {BN low while disarmed} 430 -305 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -260 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -660 0 0 {name=MUP L=0.5 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {N1 high while disarmed} 620 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -660 0 0 {name=MQ L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {keeps N1 above VDD - VT while VAMP is low} 820 -705 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -660 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -660 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -660 0 1 {name=ML2 L=3 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -660 0 0 {name=ML1 L=3 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {L = 3 for matching} 1280 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 -100 0 0 {name=MA L=2 W=3 nf=2 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {2 fingers of 1.5 um} 790 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -100 0 1 {name=MB L=2 W=10.5 nf=7 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {7 fingers against 2: trip near 66 mV} 1340 -145 0 0 0.2 0.2 {}
C {ipin.sym} 880 -100 0 0 {name=p12 lab=X}
C {lab_pin.sym} 1300 -100 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 -100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -100 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1130 140 0 0 {name=MT L=4 W=5 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {tail, 0.7 uA at tt} 1170 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -660 0 0 {name=M12 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {short, so TRIP rises fast} 1540 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 140 0 0 {name=M13 L=4 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {sink, and TRIP low while disarmed} 1540 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 -400 0 0 {name=MI1P L=1 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {L = 1: little crowbar current on a slow ramp} 1520 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 -200 0 0 {name=MI1N L=1 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 -400 0 0 {name=MI2P L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 -200 0 0 {name=MI2N L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -300 0 0 {name=MS L=0.5 W=4 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {overrides the hold network of the pass gate} 2140 -345 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -40 0 0 {name=MSX L=0.5 W=4 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 -40 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {ipin.sym} 2000 -40 0 0 {name=p61 lab=HOLDB}
T {open during the hold-on, when the comparator has no headroom yet} 2140 -85 0 0 0.2 0.2 {}
C {opin.sym} 2280 -420 0 0 {name=p17 lab=GATE}
N -560 -630 -560 -570 {lab=}
N -560 -570 -560 -510 {lab=}
N -340 -630 -340 -600 {lab=}
N -340 -600 -340 -510 {lab=}
N -560 -570 -280 -570 {lab=}
N -280 -570 -280 -660 {lab=}
N -280 -660 -300 -660 {lab=}
N -340 -600 -620 -600 {lab=}
N -620 -600 -620 -660 {lab=}
N -620 -660 -600 -660 {lab=}
N -760 -480 -600 -480 {lab=}
N -760 -420 -560 -420 {lab=}
N -560 -420 -560 -450 {lab=}
N -560 -420 -400 -420 {lab=}
N -400 -420 -400 -480 {lab=}
N -400 -480 -380 -480 {lab=}
N -340 -480 -340 -450 {lab=}
N -340 -450 -340 440 {lab=}
N -280 -570 -180 -570 {lab=}
N -180 -570 -180 -660 {lab=}
N -180 -660 -160 -660 {lab=}
N 120 -760 120 -690 {lab=}
N -120 -630 -120 -600 {lab=}
N -120 -600 120 -600 {lab=}
N 120 -630 120 -600 {lab=}
N 120 -600 120 -510 {lab=}
N 120 -450 120 -360 {lab=}
N 120 -360 120 -290 {lab=}
N 80 -260 40 -260 {lab=}
N 40 -260 40 -360 {lab=}
N 40 -360 120 -360 {lab=}
N 120 -260 120 -230 {lab=}
N 120 -230 120 440 {lab=}
N 120 -360 320 -360 {lab=}
N 320 -360 320 -290 {lab=}
N 320 -230 320 440 {lab=}
N 120 -600 400 -600 {lab=}
N 400 -600 400 -260 {lab=}
N 400 -260 360 -260 {lab=}
N 400 -260 400 380 {lab=}
N 400 380 1440 380 {lab=}
N 1440 380 1440 140 {lab=}
N 1440 140 1480 140 {lab=}
N -180 -570 540 -570 {lab=}
N 540 -570 540 -660 {lab=}
N 540 -660 560 -660 {lab=}
N 800 -760 800 -690 {lab=}
N 600 -630 600 -540 {lab=}
N 600 -540 800 -540 {lab=}
N 800 -630 800 -540 {lab=}
N 800 -540 1040 -540 {lab=}
N 1080 -660 1150 -660 {lab=}
N 1150 -660 1220 -660 {lab=}
N 1150 -660 1150 -600 {lab=}
N 1150 -600 1260 -600 {lab=}
N 1260 -630 1260 -600 {lab=}
N 1260 -600 1260 -130 {lab=}
N 1040 -630 1040 -540 {lab=}
N 1040 -540 1040 -130 {lab=}
N 880 -100 1000 -100 {lab=}
N 1040 -70 1040 -20 {lab=}
N 1040 -20 1150 -20 {lab=}
N 1260 -70 1260 -20 {lab=}
N 1260 -20 1150 -20 {lab=}
N 1150 -20 1150 110 {lab=}
N 320 -360 480 -360 {lab=}
N 480 -360 480 140 {lab=}
N 480 140 1110 140 {lab=}
N 1040 -540 1460 -540 {lab=}
N 1460 -540 1460 -660 {lab=}
N 1460 -660 1480 -660 {lab=}
N 1520 -630 1520 -300 {lab=}
N 1520 -300 1520 110 {lab=}
N 1660 -400 1620 -400 {lab=}
N 1620 -400 1620 -300 {lab=}
N 1620 -300 1620 -200 {lab=}
N 1620 -200 1660 -200 {lab=}
N 1520 -300 1620 -300 {lab=}
N 1700 -370 1700 -300 {lab=}
N 1700 -300 1700 -230 {lab=}
N 1860 -400 1820 -400 {lab=}
N 1820 -400 1820 -300 {lab=}
N 1820 -300 1820 -200 {lab=}
N 1820 -200 1860 -200 {lab=}
N 1700 -300 1820 -300 {lab=}
N 1900 -370 1900 -300 {lab=}
N 1900 -300 1900 -230 {lab=}
N 1900 -300 2080 -300 {lab=}
N 2120 -270 2120 -110 {lab=}
N 2120 -110 2120 -70 {lab=}
N 2000 -40 2080 -40 {lab=}
N 2120 -330 2120 -420 {lab=}
N 2120 -420 2280 -420 {lab=}
N -560 -690 -560 -760 {lab=}
N -560 -660 -560 -690 {lab=}
N -340 -690 -340 -760 {lab=}
N -340 -660 -340 -690 {lab=}
N -120 -690 -120 -760 {lab=}
N -120 -660 -120 -690 {lab=}
N 600 -690 600 -760 {lab=}
N 600 -660 600 -690 {lab=}
N 1040 -690 1040 -760 {lab=}
N 1040 -660 1040 -690 {lab=}
N 1260 -690 1260 -760 {lab=}
N 1260 -660 1260 -690 {lab=}
N 1520 -690 1520 -760 {lab=}
N 1520 -660 1520 -690 {lab=}
N 1700 -430 1700 -760 {lab=}
N 1700 -400 1700 -430 {lab=}
N 1900 -430 1900 -760 {lab=}
N 1900 -400 1900 -430 {lab=}
N 1150 140 1150 170 {lab=}
N 1150 170 1150 440 {lab=}
N 1520 140 1520 170 {lab=}
N 1520 170 1520 440 {lab=}
N 1700 -200 1700 -170 {lab=}
N 1700 -170 1700 440 {lab=}
N 1900 -200 1900 -170 {lab=}
N 1900 -170 1900 440 {lab=}
N 2120 -40 2120 -10 {lab=}
N 2120 -10 2120 440 {lab=}
N -760 -760 -560 -760 {lab=}
N -560 -760 -340 -760 {lab=}
N -340 -760 -120 -760 {lab=}
N -120 -760 120 -760 {lab=}
N 120 -760 600 -760 {lab=}
N 600 -760 800 -760 {lab=}
N 800 -760 1040 -760 {lab=}
N 1040 -760 1260 -760 {lab=}
N 1260 -760 1520 -760 {lab=}
N 1520 -760 1700 -760 {lab=}
N 1700 -760 1900 -760 {lab=}
N -760 440 -340 440 {lab=}
N -340 440 120 440 {lab=}
N 120 440 320 440 {lab=}
N 320 440 1150 440 {lab=}
N 1150 440 1520 440 {lab=}
N 1520 440 1700 440 {lab=}
N 1700 440 1900 440 {lab=}
N 1900 440 2120 440 {lab=}
