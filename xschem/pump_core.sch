v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1350 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -90 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -1350 680 0 1 {name=p3 lab=VSS}
C {ipin.sym} -1070 620 0 0 {name=p4 lab=P1A}
C {ipin.sym} -800 620 0 0 {name=p5 lab=P2A}
C {ipin.sym} 1070 620 0 1 {name=p6 lab=P1B}
C {ipin.sym} 800 620 0 1 {name=p7 lab=P2B}
C {iopin.sym} -950 100 0 0 {name=p8 lab=N1A}
C {iopin.sym} 950 100 0 1 {name=p9 lab=N1B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1150 -20 1 0 {name=MN1A L=0.5 W=10 nf=2 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 300 0 0 {name=C1A model=cap_mim_m3_1 W=31.6 L=31.6 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -850 -20 3 1 {name=MDA L=0.5 W=20 nf=4 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -730 300 0 0 {name=C2A model=cap_mim_m3_1 W=31.6 L=31.6 MF=4 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -410 -20 3 1 {name=MPA L=0.5 W=30 nf=6 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -550 320 3 0 {name=MWA1 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -270 320 1 1 {name=MWA2 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -410 400 0 0 {name=CWA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {first switch, 1.5 V drive at zero load} -1330 140 0 0 0.2 0.2 {}
T {W=10: about 250 Ohm, settles 8 pF in 4 ns} -1330 160 0 0 0.2 0.2 {}
T {bulk-to-drain diode switch} -960 -130 0 0 0.2 0.2 {}
T {W=20: drop under 0.8 V at ss_cold peak} -960 -110 0 0 0.2 0.2 {}
T {8 pF: Rout = N/(M f Cp) = 6.25 kOhm} -985 355 0 0 0.2 0.2 {}
T {last switch, PMOS is about 3x weaker} -385 -100 0 0 0.2 0.2 {}
T {bulk switch: well to the higher of N2 and VOUT} -610 555 0 0 0.2 0.2 {}
T {well hold, 0.2 pF} -395 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1150 -20 3 1 {name=MN1B L=0.5 W=10 nf=2 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C1B model=cap_mim_m3_1 W=31.6 L=31.6 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 850 -20 1 0 {name=MDB L=0.5 W=20 nf=4 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 730 300 0 0 {name=C2B model=cap_mim_m3_1 W=31.6 L=31.6 MF=4 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 410 -20 1 0 {name=MPB L=0.5 W=30 nf=6 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 550 320 1 1 {name=MWB1 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 270 320 3 0 {name=MWB2 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 410 400 0 0 {name=CWB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {first switch, 1.5 V drive at zero load} 1121 140 0 0 0.2 0.2 {}
T {W=10: about 250 Ohm, settles 8 pF in 4 ns} 1104 160 0 0 0.2 0.2 {}
T {bulk-to-drain diode switch} 817 -130 0 0 0.2 0.2 {}
T {W=20: drop under 0.8 V at ss_cold peak} 751 -110 0 0 0.2 0.2 {}
T {8 pF: Rout = N/(M f Cp) = 6.25 kOhm} 1015 355 0 0 0.2 0.2 {}
T {last switch, PMOS is about 3x weaker} 187 -100 0 0 0.2 0.2 {}
T {bulk switch: well to the higher of N2 and VOUT} 357 555 0 0 0.2 0.2 {}
T {well hold, 0.2 pF} 301 445 0 0 0.2 0.2 {}
T {chain A} -1250 -490 0 0 0.4 0.4 {}
T {chain B, gated from chain A} 550 -490 0 0 0.4 0.4 {}
N -1180 0 -1150 0 {lab=}
N -1250 -400 -1250 0 {lab=}
N -1250 0 -1180 0 {lab=}
N -1120 0 -1000 0 {lab=}
N -1000 0 -1000 100 {lab=}
N -1000 100 -1000 270 {lab=}
N -1000 100 -950 100 {lab=}
N -1070 620 -1000 620 {lab=}
N -1000 330 -1000 620 {lab=}
N -880 0 -850 0 {lab=}
N -1000 0 -880 0 {lab=}
N -850 -60 -850 -40 {lab=}
N -1000 -60 -850 -60 {lab=}
N -820 0 -730 0 {lab=}
N -730 0 -610 0 {lab=}
N -730 0 -730 270 {lab=}
N -800 620 -730 620 {lab=}
N -730 330 -730 620 {lab=}
N -610 0 -440 0 {lab=}
N -380 0 -180 0 {lab=}
N -180 0 0 0 {lab=}
N -550 300 -520 300 {lab=}
N -300 300 -270 300 {lab=}
N -520 300 -410 300 {lab=}
N -410 300 -300 300 {lab=}
N -410 0 -410 300 {lab=}
N -410 300 -410 370 {lab=}
N -410 430 -410 480 {lab=}
N -550 340 -550 480 {lab=}
N -550 480 -410 480 {lab=}
N -410 480 -180 480 {lab=}
N -180 300 -180 480 {lab=}
N -180 0 -180 300 {lab=}
N -240 300 -180 300 {lab=}
N -610 0 -610 300 {lab=}
N -610 300 -580 300 {lab=}
N -610 300 -610 530 {lab=}
N -610 530 -270 530 {lab=}
N -270 340 -270 530 {lab=}
N 1150 0 1180 0 {lab=}
N 1250 -400 1250 0 {lab=}
N 1180 0 1250 0 {lab=}
N 1000 0 1120 0 {lab=}
N 1000 0 1000 100 {lab=}
N 1000 100 1000 270 {lab=}
N 950 100 1000 100 {lab=}
N 1000 620 1070 620 {lab=}
N 1000 330 1000 620 {lab=}
N 850 0 880 0 {lab=}
N 880 0 1000 0 {lab=}
N 850 -60 850 -40 {lab=}
N 850 -60 1000 -60 {lab=}
N 730 0 820 0 {lab=}
N 610 0 730 0 {lab=}
N 730 0 730 270 {lab=}
N 730 620 800 620 {lab=}
N 730 330 730 620 {lab=}
N 440 0 610 0 {lab=}
N 180 0 380 0 {lab=}
N 0 0 180 0 {lab=}
N 520 300 550 300 {lab=}
N 270 300 300 300 {lab=}
N 410 300 520 300 {lab=}
N 300 300 410 300 {lab=}
N 410 0 410 300 {lab=}
N 410 300 410 370 {lab=}
N 410 430 410 480 {lab=}
N 550 340 550 480 {lab=}
N 410 480 550 480 {lab=}
N 180 480 410 480 {lab=}
N 180 300 180 480 {lab=}
N 180 0 180 300 {lab=}
N 180 300 240 300 {lab=}
N 610 0 610 300 {lab=}
N 580 300 610 300 {lab=}
N 610 300 610 530 {lab=}
N 270 530 610 530 {lab=}
N 270 340 270 530 {lab=}
N -1000 -260 -1000 -60 {lab=}
N -1000 -260 1150 -260 {lab=}
N 1150 -260 1150 -40 {lab=}
N 1000 -300 1000 -60 {lab=}
N -1150 -300 1000 -300 {lab=}
N -1150 -300 -1150 -40 {lab=}
N 1000 -60 1000 0 {lab=}
N -1000 -60 -1000 0 {lab=}
N -730 -160 -730 0 {lab=}
N -730 -160 410 -160 {lab=}
N 410 -160 410 -40 {lab=}
N 730 -200 730 0 {lab=}
N -410 -200 730 -200 {lab=}
N -410 -200 -410 -40 {lab=}
N -1350 -400 -1250 -400 {lab=}
N -1250 -400 1250 -400 {lab=}
N 0 -90 0 0 {lab=}
N 0 -90 40 -90 {lab=}
