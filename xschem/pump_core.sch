v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -500 0 0 {name=p4 lab=P1A}
C {ipin.sym} -400 -470 0 0 {name=p5 lab=P2A}
C {ipin.sym} -400 -440 0 0 {name=p6 lab=P1B}
C {ipin.sym} -400 -410 0 0 {name=p7 lab=P2B}
C {iopin.sym} -400 -370 0 0 {name=p8 lab=N1A}
C {iopin.sym} -400 -340 0 0 {name=p9 lab=N1B}
T {chain A} 0 -660 0 0 0.4 0.4 {}
T {chain B, gated from chain A} 1000 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=MN1A L=0.5 W=10 nf=2 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l_MN1A_d lab=N1A}
C {lab_pin.sym} -20 -200 0 0 {name=l_MN1A_g lab=N1B}
C {lab_pin.sym} 20 -170 0 1 {name=l_MN1A_s lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l_MN1A_b lab=VDD}
T {first switch, 1.5 V drive at zero load} -160 -280 0 0 0.2 0.2 {}
T {W=10: about 250 Ohm, settles 8 pF in 4 ns} -160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=MDA L=0.5 W=20 nf=4 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l_MDA_d lab=N1A}
C {lab_pin.sym} 180 -200 0 0 {name=l_MDA_g lab=N1A}
C {lab_pin.sym} 220 -170 0 1 {name=l_MDA_s lab=N2A}
C {lab_pin.sym} 220 -200 0 1 {name=l_MDA_b lab=N1A}
T {bulk-to-drain diode switch} 230 -290 0 0 0.2 0.2 {}
T {W=20: drop under 0.8 V at ss_cold peak} 230 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MPA L=0.5 W=30 nf=6 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l_MPA_d lab=VOUT}
C {lab_pin.sym} 380 -200 0 0 {name=l_MPA_g lab=N2B}
C {lab_pin.sym} 420 -230 0 1 {name=l_MPA_s lab=N2A}
C {lab_pin.sym} 420 -200 0 1 {name=l_MPA_b lab=WA}
T {last switch, PMOS is about 3x weaker} 430 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -420 0 0 {name=MWA1 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=l_MWA1_d lab=WA}
C {lab_pin.sym} 380 -420 0 0 {name=l_MWA1_g lab=VOUT}
C {lab_pin.sym} 420 -450 0 1 {name=l_MWA1_s lab=N2A}
C {lab_pin.sym} 420 -420 0 1 {name=l_MWA1_b lab=WA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -420 0 0 {name=MWA2 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 620 -390 0 1 {name=l_MWA2_d lab=WA}
C {lab_pin.sym} 580 -420 0 0 {name=l_MWA2_g lab=N2A}
C {lab_pin.sym} 620 -450 0 1 {name=l_MWA2_s lab=VOUT}
C {lab_pin.sym} 620 -420 0 1 {name=l_MWA2_b lab=WA}
T {bulk switch: well to the higher of N2 and VOUT} 380 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1A model=cap_mim_m3_1 W=31.6 L=31.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l_C1A_t lab=N1A}
C {lab_pin.sym} 0 30 0 1 {name=l_C1A_b lab=P1A}
T {8 pF: Rout = N/(M f Cp) = 6.25 kOhm} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2A model=cap_mim_m3_1 W=31.6 L=31.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l_C2A_t lab=N2A}
C {lab_pin.sym} 200 30 0 1 {name=l_C2A_b lab=P2A}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CWA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l_CWA_t lab=WA}
C {lab_pin.sym} 400 30 0 1 {name=l_CWA_b lab=VOUT}
T {well hold, 0.2 pF} 420 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MN1B L=0.5 W=10 nf=2 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l_MN1B_d lab=N1B}
C {lab_pin.sym} 980 -200 0 0 {name=l_MN1B_g lab=N1A}
C {lab_pin.sym} 1020 -170 0 1 {name=l_MN1B_s lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l_MN1B_b lab=VDD}
T {first switch, 1.5 V drive at zero load} 840 -280 0 0 0.2 0.2 {}
T {W=10: about 250 Ohm, settles 8 pF in 4 ns} 840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MDB L=0.5 W=20 nf=4 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l_MDB_d lab=N1B}
C {lab_pin.sym} 1180 -200 0 0 {name=l_MDB_g lab=N1B}
C {lab_pin.sym} 1220 -170 0 1 {name=l_MDB_s lab=N2B}
C {lab_pin.sym} 1220 -200 0 1 {name=l_MDB_b lab=N1B}
T {bulk-to-drain diode switch} 1230 -290 0 0 0.2 0.2 {}
T {W=20: drop under 0.8 V at ss_cold peak} 1230 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MPB L=0.5 W=30 nf=6 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l_MPB_d lab=VOUT}
C {lab_pin.sym} 1380 -200 0 0 {name=l_MPB_g lab=N2A}
C {lab_pin.sym} 1420 -230 0 1 {name=l_MPB_s lab=N2B}
C {lab_pin.sym} 1420 -200 0 1 {name=l_MPB_b lab=WB}
T {last switch, PMOS is about 3x weaker} 1430 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -420 0 0 {name=MWB1 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1420 -390 0 1 {name=l_MWB1_d lab=WB}
C {lab_pin.sym} 1380 -420 0 0 {name=l_MWB1_g lab=VOUT}
C {lab_pin.sym} 1420 -450 0 1 {name=l_MWB1_s lab=N2B}
C {lab_pin.sym} 1420 -420 0 1 {name=l_MWB1_b lab=WB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -420 0 0 {name=MWB2 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 -390 0 1 {name=l_MWB2_d lab=WB}
C {lab_pin.sym} 1580 -420 0 0 {name=l_MWB2_g lab=N2B}
C {lab_pin.sym} 1620 -450 0 1 {name=l_MWB2_s lab=VOUT}
C {lab_pin.sym} 1620 -420 0 1 {name=l_MWB2_b lab=WB}
T {bulk switch: well to the higher of N2 and VOUT} 1380 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C1B model=cap_mim_m3_1 W=31.6 L=31.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l_C1B_t lab=N1B}
C {lab_pin.sym} 1000 30 0 1 {name=l_C1B_b lab=P1B}
T {8 pF: Rout = N/(M f Cp) = 6.25 kOhm} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C2B model=cap_mim_m3_1 W=31.6 L=31.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l_C2B_t lab=N2B}
C {lab_pin.sym} 1200 30 0 1 {name=l_C2B_b lab=P2B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CWB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l_CWB_t lab=WB}
C {lab_pin.sym} 1400 30 0 1 {name=l_CWB_b lab=VOUT}
T {well hold, 0.2 pF} 1420 -10 0 0 0.2 0.2 {}
