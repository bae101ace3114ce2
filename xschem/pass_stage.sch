v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass device with its Miller capacitor: the second stage of the error amplifier, off with EN low} -200 -520 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 400 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -250 0 0 {name=MHOLD L=2 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {hold-on: 10 to 20 uA into the Miller branch, so the amplitude ramps at 2 to 4 V/us} -60 -295 0 0 0.2 0.2 {}
C {ipin.sym} -200 -250 0 0 {name=p3 lab=HOLDB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 20 200 0 0 {name=MOFF L=1 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {gate low with EN low} 60 155 0 0 0.2 0.2 {}
C {ipin.sym} -80 200 0 0 {name=p4 lab=ENB}
C {ipin.sym} -200 0 0 0 {name=p5 lab=GATE}
C {sky130_fd_pr/res_high_po.sym} 300 -120 2 0 {name=RZ W=1 L=300 model=res_high_po spiceprefix=X mult=1}
T {97 kOhm: zero at 330 kHz on the light-load plant pole} 320 -195 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -120 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -60 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {5 pF Miller capacitor, never opened} 470 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=MPASS L=1 W=80 nf=20 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {W = 80: 0.1 kOhm in triode, 3 mS at 190 uA} 740 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -250 0 0 {name=CD model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {20 pF holds GNDCP above the loop bandwidth} 870 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -250 0 0 {name=MUP L=0.5 W=4 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {GNDCP at VDD with EN low: zero amplitude at enable} 1200 -295 0 0 0.2 0.2 {}
C {ipin.sym} 1060 -250 0 0 {name=p7 lab=EN}
C {iopin.sym} 1260 -30 0 0 {name=p8 lab=GNDCP}
N -300 -400 -80 -400 {lab=}
N -80 -400 850 -400 {lab=}
N 850 -400 1180 -400 {lab=}
N -300 400 40 400 {lab=}
N 40 400 720 400 {lab=}
N -80 -400 -80 -280 {lab=}
N -80 -250 -80 -280 {lab=}
N -200 -250 -120 -250 {lab=}
N -80 -220 -80 0 {lab=}
N 40 0 40 170 {lab=}
N 40 200 40 230 {lab=}
N 40 230 40 400 {lab=}
N -80 200 0 200 {lab=}
N -200 0 -80 0 {lab=}
N -80 0 40 0 {lab=}
N 40 0 200 0 {lab=}
N 200 0 640 0 {lab=}
N 640 0 640 100 {lab=}
N 640 100 680 100 {lab=}
N 200 0 200 -150 {lab=}
N 200 -150 300 -150 {lab=}
N 300 -90 450 -90 {lab=}
N 450 -30 720 -30 {lab=}
N 720 -30 850 -30 {lab=}
N 850 -30 1180 -30 {lab=}
N 1180 -30 1260 -30 {lab=}
N 720 -30 720 70 {lab=}
N 720 100 720 130 {lab=}
N 720 130 720 400 {lab=}
N 850 -400 850 -280 {lab=}
N 850 -220 850 -30 {lab=}
N 1180 -400 1180 -280 {lab=}
N 1180 -250 1180 -280 {lab=}
N 1180 -220 1180 -30 {lab=}
N 1060 -250 1140 -250 {lab=}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -340 100 0 0 {name=MISO L=0.5 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {open while HOLDB is low: the amplifier's PMOS wells sit on VAMP and would clamp the gate a diode above it} -700 155 0 0 0.2 0.2 {}
C {ipin.sym} -440 40 0 0 {name=p9 lab=AMP}
C {lab_pin.sym} -360 100 0 0 {name=l10 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} -320 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 130 0 1 {name=l12 sig_type=std_logic lab=GATE}
N -440 40 -320 40 {lab=}
N -320 40 -320 70 {lab=}
