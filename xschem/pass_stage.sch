v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass device with its Miller capacitor: the second stage of the error amplifier} -200 -520 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 400 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -250 0 0 {name=MHOLD L=2 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {hold-on: gate to VDD in about 50 ns, pass device in triode} -60 -295 0 0 0.2 0.2 {}
C {ipin.sym} -200 -250 0 0 {name=p3 lab=HOLDB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 200 0 0 {name=MOFF L=1 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {gate low with EN low} -60 155 0 0 0.2 0.2 {}
C {ipin.sym} -200 200 0 0 {name=p4 lab=ENB}
C {ipin.sym} -200 0 0 0 {name=p5 lab=GATE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=MPASS L=1 W=80 nf=20 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {W = 80: 0.1 kOhm in triode, 3 mS at 190 uA} 740 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -250 0 0 {name=CD model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {20 pF holds GNDCP above the loop bandwidth} 490 -295 0 0 0.2 0.2 {}
C {iopin.sym} 950 -30 0 0 {name=p6 lab=GNDCP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -30 0 0 {name=MSW L=0.5 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {branch open while armed} 120 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {ipin.sym} 20 -30 0 0 {name=p8 lab=ARMB}
C {sky130_fd_pr/res_high_po.sym} 300 -120 0 0 {name=RZ W=1 L=300 model=res_high_po spiceprefix=X mult=1}
T {97 kOhm: zero at 330 kHz on the light-load plant pole} 320 -165 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -120 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -60 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {5 pF} 470 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -320 0 0 {name=RH W=1 L=110 model=res_high_po spiceprefix=X mult=1}
T {40 uA while armed} 20 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -320 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -220 0 0 {name=MBIAS L=0.5 W=2 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 200 -220 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -220 0 1 {name=l12 sig_type=std_logic lab=ARMB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 530 150 0 0 {name=MHD L=1 W=16 nf=4 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {1:5 of the pass device: 200 uA at 40 uA} 570 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 550 150 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 530 250 0 0 {name=MHS L=0.5 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 530 340 0 0 {name=MHS2 L=0.5 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {always on: the same stack as the gate diode} 570 295 0 0 0.2 0.2 {}
C {lab_pin.sym} 550 250 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 340 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {ipin.sym} 430 250 0 0 {name=p16 lab=ARM}
C {sky130_fd_pr/res_high_po.sym} -240 -320 0 0 {name=RG W=1 L=110 model=res_high_po spiceprefix=X mult=1}
T {40 uA} -220 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} -260 -320 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 -180 0 0 {name=MGB L=0.5 W=2 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} -240 -180 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -180 0 1 {name=l19 sig_type=std_logic lab=ARMB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 330 150 0 0 {name=MG L=1 W=16 nf=4 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {same level as MHD: about 200 uA in the pass device} 370 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 330 250 0 0 {name=MGS1 L=0.5 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 330 340 0 0 {name=MGS2 L=0.5 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 350 250 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 310 250 0 1 {name=l22 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 310 340 0 1 {name=l23 sig_type=std_logic lab=HOLDB}
N -300 -400 -240 -400 {lab=}
N -240 -400 -80 -400 {lab=}
N -80 -400 200 -400 {lab=}
N 200 -400 850 -400 {lab=}
N -300 400 -80 400 {lab=}
N -80 400 350 400 {lab=}
N 350 400 550 400 {lab=}
N 550 400 720 400 {lab=}
N -80 -400 -80 -280 {lab=}
N -80 -250 -80 -280 {lab=}
N -200 -250 -120 -250 {lab=}
N -80 230 -80 400 {lab=}
N -80 200 -80 230 {lab=}
N -200 200 -120 200 {lab=}
N -80 -220 -80 0 {lab=}
N -80 0 -80 170 {lab=}
N -200 0 -80 0 {lab=}
N -80 0 100 0 {lab=}
N 100 0 350 0 {lab=}
N 350 0 640 0 {lab=}
N 640 0 640 100 {lab=}
N 640 100 680 100 {lab=}
N -240 -150 -240 0 {lab=}
N -240 0 -200 0 {lab=}
N 720 130 720 400 {lab=}
N 720 100 720 130 {lab=}
N 850 -400 850 -280 {lab=}
N 850 -220 850 -30 {lab=}
N 450 -30 720 -30 {lab=}
N 720 -30 850 -30 {lab=}
N 850 -30 950 -30 {lab=}
N 720 -30 720 70 {lab=}
N 20 -30 60 -30 {lab=}
N 100 -60 100 -150 {lab=}
N 100 -150 200 -150 {lab=}
N 200 -150 300 -150 {lab=}
N 300 -150 550 -150 {lab=}
N 300 -90 450 -90 {lab=}
N 200 -400 200 -350 {lab=}
N 200 -290 200 -250 {lab=}
N 200 -190 200 -150 {lab=}
N 550 -150 550 100 {lab=}
N 550 100 550 120 {lab=}
N 510 150 510 100 {lab=}
N 510 100 550 100 {lab=}
N 550 180 550 220 {lab=}
N 550 280 550 310 {lab=}
N 550 370 550 400 {lab=}
N 550 340 550 370 {lab=}
N 430 250 510 250 {lab=}
N -240 -400 -240 -350 {lab=}
N -240 -290 -240 -210 {lab=}
N 350 0 350 100 {lab=}
N 350 100 350 120 {lab=}
N 310 150 310 100 {lab=}
N 310 100 350 100 {lab=}
N 350 180 350 220 {lab=}
N 350 280 350 310 {lab=}
N 350 370 350 400 {lab=}
N 350 340 350 370 {lab=}
