v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error amplifier, first stage: its output drives the pass gate, whose Miller capacitor closes the second stage} -160 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VAMP}
C {iopin.sym} -400 420 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -100 -300 0 0 {name=R1 W=0.35 L=3400 model=res_high_po spiceprefix=X mult=1}
T {1 uA at VAMP = 4.2 V} -80 -345 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -80 200 0 1 {name=M1 L=4 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {bias diode} -190 155 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -80 320 0 1 {name=M2 L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {off with EN low} -225 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 200 0 0 {name=M3 L=4 W=8 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {4 uA tail} 140 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 200 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 320 0 0 {name=M4 L=0.5 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {ipin.sym} 0 370 0 0 {name=p6 lab=EN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -50 0 0 {name=M5 L=2 W=20 nf=2 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {pair in weak inversion, body on VSS} 340 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -50 0 1 {name=M6 L=2 W=20 nf=2 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 -50 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -50 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {ipin.sym} 200 -50 0 0 {name=p9 lab=INP}
C {ipin.sym} 700 -50 0 1 {name=p10 lab=INN}
C {sky130_fd_pr/res_high_po.sym} 320 60 0 0 {name=RA W=1 L=20 model=res_high_po spiceprefix=X mult=1}
T {6.5 kOhm each: Gm = 30 uS sets the crossover} 20 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 580 60 0 0 {name=RB W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 60 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -250 0 1 {name=M9 L=8 W=4 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {L = 8 for matching} -6 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -250 0 0 {name=M7 L=8 W=4 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -250 0 1 {name=M8 L=8 W=4 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -250 0 0 {name=M10 L=8 W=4 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -150 0 0 {name=M9C L=8 W=4 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {cascodes: output resistance for 60 dB} -210 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -150 0 0 {name=M10C L=8 W=4 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 140 -150 0 0 {name=l13 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 760 -150 0 0 {name=l14 sig_type=std_logic lab=VAMP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 250 0 1 {name=M11 L=8 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 250 0 0 {name=M12 L=8 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 170 0 1 {name=M11C L=8 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 170 0 0 {name=M12C L=8 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 760 170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 170 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {opin.sym} 960 -100 0 0 {name=p17 lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -270 -300 0 0 {name=MB1 L=8 W=4 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {two VSG below VAMP} -470 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -270 -200 0 0 {name=MB2 L=8 W=4 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -330 -300 0 1 {name=MB3 L=8 W=4 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} -250 -200 0 0 {name=l18 sig_type=std_logic lab=VAMP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -270 100 0 0 {name=M13 L=4 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -270 220 0 0 {name=M14 L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} -250 100 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -290 220 0 0 {name=l20 sig_type=std_logic lab=EN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -330 300 0 1 {name=MNC L=16 W=0.5 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {VGS plus 0.2 V for the NMOS cascodes} -690 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -200 0 0 {name=M8L L=8 W=4 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {copy of the INN-side load current} 1140 -245 0 0 0.2 0.2 {}
C {opin.sym} 1180 40 0 0 {name=p21 lab=LOWB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 230 0 0 {name=MLR L=4 W=0.5 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {a sixteenth of the tail: LOWB falls} 290 180 0 0 0.2 0.2 {}
T {once X is 0.14 to 0.18 V below VDD} 290 198 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 230 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 330 0 0 {name=MLS L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {off with EN low} 560 285 0 0 0.2 0.2 {}
N -400 -400 -350 -400 {lab=}
N -350 -400 -250 -400 {lab=}
N -250 -400 -100 -400 {lab=}
N -100 -400 140 -400 {lab=}
N 140 -400 320 -400 {lab=}
N 320 -400 580 -400 {lab=}
N 580 -400 760 -400 {lab=}
N 760 -400 900 -400 {lab=}
N -400 420 -350 420 {lab=}
N -350 420 -250 420 {lab=}
N -250 420 -100 420 {lab=}
N -100 420 120 420 {lab=}
N 120 420 760 420 {lab=}
N 760 420 900 420 {lab=}
N -100 -400 -100 -330 {lab=}
N -100 -270 -100 150 {lab=}
N -100 150 -100 170 {lab=}
N -60 200 -40 200 {lab=}
N -40 200 80 200 {lab=}
N -40 200 -40 150 {lab=}
N -40 150 -100 150 {lab=}
N -100 230 -100 290 {lab=}
N -100 350 -100 420 {lab=}
N -100 320 -100 350 {lab=}
N 120 230 120 290 {lab=}
N 120 350 120 420 {lab=}
N 120 320 120 350 {lab=}
N -60 320 0 320 {lab=}
N 0 320 80 320 {lab=}
N 0 320 0 370 {lab=}
N 200 -50 280 -50 {lab=}
N 700 -50 620 -50 {lab=}
N 320 -20 320 30 {lab=}
N 580 -20 580 30 {lab=}
N 320 90 320 130 {lab=}
N 320 130 450 130 {lab=}
N 580 90 580 130 {lab=}
N 580 130 450 130 {lab=}
N 450 130 450 150 {lab=}
N 450 150 120 150 {lab=}
N 120 150 120 170 {lab=}
N 140 -400 140 -280 {lab=}
N 140 -250 140 -280 {lab=}
N 320 -400 320 -280 {lab=}
N 320 -250 320 -280 {lab=}
N 580 -400 580 -280 {lab=}
N 580 -250 580 -280 {lab=}
N 760 -400 760 -280 {lab=}
N 760 -250 760 -280 {lab=}
N 180 -250 230 -250 {lab=}
N 230 -250 280 -250 {lab=}
N 230 -250 230 -180 {lab=}
N 230 -180 320 -180 {lab=}
N 320 -220 320 -180 {lab=}
N 320 -180 320 -80 {lab=}
N 620 -250 670 -250 {lab=}
N 670 -250 720 -250 {lab=}
N 670 -250 670 -180 {lab=}
N 670 -180 580 -180 {lab=}
N 580 -220 580 -180 {lab=}
N 580 -180 580 -80 {lab=}
N 140 -220 140 -180 {lab=}
N 760 -220 760 -180 {lab=}
N 760 200 760 220 {lab=}
N 900 200 900 220 {lab=}
N 760 -120 760 100 {lab=}
N 760 100 760 140 {lab=}
N 800 250 830 250 {lab=}
N 830 250 860 250 {lab=}
N 830 250 830 100 {lab=}
N 830 100 760 100 {lab=}
N 800 170 845 170 {lab=}
N 845 170 860 170 {lab=}
N 760 280 760 420 {lab=}
N 760 250 760 280 {lab=}
N 900 280 900 420 {lab=}
N 900 250 900 280 {lab=}
N 140 -120 140 -100 {lab=}
N 140 -100 900 -100 {lab=}
N 900 -100 900 140 {lab=}
N 900 -100 960 -100 {lab=}
N -250 -400 -250 -330 {lab=}
N -250 -300 -250 -330 {lab=}
N -350 -400 -350 -330 {lab=}
N -350 -300 -350 -330 {lab=}
N -310 -300 -290 -300 {lab=}
N -290 -300 -290 -260 {lab=}
N -290 -260 -250 -260 {lab=}
N -250 -270 -250 -260 {lab=}
N -250 -260 -250 -230 {lab=}
N -290 -200 -290 -160 {lab=}
N -290 -160 -250 -160 {lab=}
N -250 -170 -250 -160 {lab=}
N -250 -160 -250 70 {lab=}
N -250 -160 -200 -160 {lab=}
N -200 -160 -200 -340 {lab=}
N -200 -340 100 -340 {lab=}
N 100 -340 700 -340 {lab=}
N 700 -340 700 -150 {lab=}
N 700 -150 720 -150 {lab=}
N 100 -340 100 -150 {lab=}
N -250 130 -250 190 {lab=}
N -250 250 -250 420 {lab=}
N -250 220 -250 250 {lab=}
N -290 100 -290 150 {lab=}
N -290 150 -100 150 {lab=}
N -350 -270 -350 240 {lab=}
N -350 240 -350 270 {lab=}
N -350 240 -310 240 {lab=}
N -310 240 -310 300 {lab=}
N -310 240 -200 240 {lab=}
N -200 240 -200 380 {lab=}
N -200 380 845 380 {lab=}
N 845 380 845 170 {lab=}
N -350 330 -350 420 {lab=}
N -350 300 -350 330 {lab=}
N 900 -400 1120 -400 {lab=}
N 1120 -400 1120 -230 {lab=}
N 1120 -200 1120 -230 {lab=}
N 720 -250 720 -200 {lab=}
N 720 -200 1080 -200 {lab=}
N 1120 -170 1120 40 {lab=}
N 1120 40 1180 40 {lab=}
N 1120 40 700 40 {lab=}
N 700 40 700 120 {lab=}
N 700 120 620 120 {lab=}
N 620 120 620 170 {lab=}
N 620 170 540 170 {lab=}
N 540 170 540 200 {lab=}
N -40 150 -40 100 {lab=}
N -40 100 210 100 {lab=}
N 210 100 210 230 {lab=}
N 210 230 500 230 {lab=}
N 540 260 540 300 {lab=}
N 80 320 80 270 {lab=}
N 80 270 460 270 {lab=}
N 460 270 460 330 {lab=}
N 460 330 500 330 {lab=}
N 540 330 540 360 {lab=}
N 540 360 540 420 {lab=}
