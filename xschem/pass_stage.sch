v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=GNDCP}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=GATE}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=EN}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=ENB}
T {GATE is the diode of a 1:20 replica, fed by the amplifier and the start-up pull-up} -600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MPASS L=1 W=40 nf=20 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_MPASS_d lab=GNDCP}
C {lab_pin.sym} 380 0 0 0 {name=l_MPASS_g lab=GATE}
C {lab_pin.sym} 420 30 0 1 {name=l_MPASS_s lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l_MPASS_b lab=VSS}
T {pass device, 20 fingers of 2 um: mirrors the replica 20:1} 430 -50 0 0 0.2 0.2 {}
T {0.6 mA at GNDCP = 0.3 V, ss_cold} 430 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=MPU L=20 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=10 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l_MPU_s lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l_MPU_g lab=PUB}
C {lab_pin.sym} 220 -70 0 1 {name=l_MPU_d lab=GATE}
C {lab_pin.sym} 220 -100 0 1 {name=l_MPU_b lab=VDD}
T {pull-up, 10 units of 1.6 uA} 240 -160 0 0 0.2 0.2 {}
T {0.3 mA of pass current for about 4 us after EN rises} 240 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 0 0 0 {name=MT1 L=20 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} -380 30 0 1 {name=l_MT1_d lab=T1}
C {lab_pin.sym} -420 0 0 0 {name=l_MT1_g lab=ENB}
C {lab_pin.sym} -380 -30 0 1 {name=l_MT1_s lab=VDD}
C {lab_pin.sym} -380 0 0 1 {name=l_MT1_b lab=VDD}
T {timer current, about 1.6 uA} -370 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 150 0 0 {name=CT model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 120 0 1 {name=l_CT_t lab=T1}
C {lab_pin.sym} -300 180 0 1 {name=l_CT_b lab=VSS}
T {3.5 pF: VDD/2 in about 4 us} -280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 150 0 0 {name=MT2 L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=l_MT2_d lab=T1}
C {lab_pin.sym} -220 150 0 0 {name=l_MT2_g lab=ENB}
C {lab_pin.sym} -180 180 0 1 {name=l_MT2_s lab=VSS}
C {lab_pin.sym} -180 150 0 1 {name=l_MT2_b lab=VSS}
T {timer reset with EN low} -170 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -100 0 0 {name=MI1 L=1 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} -80 -70 0 1 {name=l_MI1_d lab=RDYB}
C {lab_pin.sym} -120 -100 0 0 {name=l_MI1_g lab=T1}
C {lab_pin.sym} -80 -130 0 1 {name=l_MI1_s lab=VDD}
C {lab_pin.sym} -80 -100 0 1 {name=l_MI1_b lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 100 0 0 {name=MI2 L=1 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l_MI2_d lab=RDYB}
C {lab_pin.sym} -120 100 0 0 {name=l_MI2_g lab=T1}
C {lab_pin.sym} -80 130 0 1 {name=l_MI2_s lab=VSS}
C {lab_pin.sym} -80 100 0 1 {name=l_MI2_b lab=VSS}
T {RDYB falls when the timer ends} -80 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MN1 L=0.5 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l_MN1_d lab=PUB}
C {lab_pin.sym} -20 -100 0 0 {name=l_MN1_g lab=EN}
C {lab_pin.sym} 20 -130 0 1 {name=l_MN1_s lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l_MN1_b lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -100 0 0 {name=MN2 L=0.5 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l_MN2_d lab=PUB}
C {lab_pin.sym} 80 -100 0 0 {name=l_MN2_g lab=RDYB}
C {lab_pin.sym} 120 -130 0 1 {name=l_MN2_s lab=VDD}
C {lab_pin.sym} 120 -100 0 1 {name=l_MN2_b lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 50 100 0 0 {name=MN3 L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 70 70 0 1 {name=l_MN3_d lab=PUB}
C {lab_pin.sym} 30 100 0 0 {name=l_MN3_g lab=EN}
C {lab_pin.sym} 70 130 0 1 {name=l_MN3_s lab=NS}
C {lab_pin.sym} 70 100 0 1 {name=l_MN3_b lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 50 200 0 0 {name=MN4 L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 70 170 0 1 {name=l_MN4_d lab=NS}
C {lab_pin.sym} 30 200 0 0 {name=l_MN4_g lab=RDYB}
C {lab_pin.sym} 70 230 0 1 {name=l_MN4_s lab=VSS}
C {lab_pin.sym} 70 200 0 1 {name=l_MN4_b lab=VSS}
T {PUB = NAND(EN, RDYB)} 80 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MOFF L=1 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l_MOFF_d lab=GATE}
C {lab_pin.sym} 380 200 0 0 {name=l_MOFF_g lab=ENB}
C {lab_pin.sym} 420 230 0 1 {name=l_MOFF_s lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l_MOFF_b lab=VSS}
T {pass gate held low with EN low} 430 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MREP L=1 W=2 nf=1 model=nfet_g5v0d10v5
}
C {lab_pin.sym} 620 270 0 1 {name=l_MREP_d lab=GATE}
C {lab_pin.sym} 580 300 0 0 {name=l_MREP_g lab=GATE}
C {lab_pin.sym} 620 330 0 1 {name=l_MREP_s lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l_MREP_b lab=VSS}
T {replica, one 2 um finger of the pass device} 630 270 0 0 0.2 0.2 {}
