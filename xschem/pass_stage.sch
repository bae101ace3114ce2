v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=GNDCP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=GATE}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=ENB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MPASS L=1 W=40 nf=4 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPASS_d lab=GNDCP}
C {lab_pin.sym} -20 0 0 0 {name=l_MPASS_g lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l_MPASS_s lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l_MPASS_b lab=VSS}
T {pass device: 0.6 mA at GNDCP = 0.3 V, ss_cold} 30 -50 0 0 0.2 0.2 {}
T {L=1 for output resistance} 30 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 100 0 0 {name=MREF L=20 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=20 spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l_MREF_s lab=VDD}
C {lab_pin.sym} -320 100 0 0 {name=l_MREF_g lab=PB}
C {lab_pin.sym} -280 130 0 1 {name=l_MREF_d lab=PB}
C {lab_pin.sym} -280 100 0 1 {name=l_MREF_b lab=VDD}
T {20 units: the pull-up gets half of the reference} -500 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 100 0 0 {name=MPU L=20 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=10 spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l_MPU_s lab=VDD}
C {lab_pin.sym} -120 100 0 0 {name=l_MPU_g lab=PB}
C {lab_pin.sym} -80 130 0 1 {name=l_MPU_d lab=GATE}
C {lab_pin.sym} -80 100 0 1 {name=l_MPU_b lab=VDD}
T {weak pull-up, 10 units, about 0.8 uA} -60 150 0 0 0.2 0.2 {}
T {holds the pass device on until the amplifier has a supply} -60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -100 0 0 {name=MPBEN L=0.5 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} -280 -70 0 1 {name=l_MPBEN_d lab=PB}
C {lab_pin.sym} -320 -100 0 0 {name=l_MPBEN_g lab=EN}
C {lab_pin.sym} -280 -130 0 1 {name=l_MPBEN_s lab=VDD}
C {lab_pin.sym} -280 -100 0 1 {name=l_MPBEN_b lab=VDD}
T {parks the pull-up with EN low} -500 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 300 0 0 {name=MR1 L=20 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l_MR1_d lab=PB}
C {lab_pin.sym} -320 300 0 0 {name=l_MR1_g lab=EN}
C {lab_pin.sym} -280 330 0 1 {name=l_MR1_s lab=R1}
C {lab_pin.sym} -280 300 0 1 {name=l_MR1_b lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 400 0 0 {name=MR2 L=20 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l_MR2_d lab=R1}
C {lab_pin.sym} -320 400 0 0 {name=l_MR2_g lab=EN}
C {lab_pin.sym} -280 430 0 1 {name=l_MR2_s lab=R2}
C {lab_pin.sym} -280 400 0 1 {name=l_MR2_b lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 500 0 0 {name=MR3 L=20 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} -280 470 0 1 {name=l_MR3_d lab=R2}
C {lab_pin.sym} -320 500 0 0 {name=l_MR3_g lab=EN}
C {lab_pin.sym} -280 530 0 1 {name=l_MR3_s lab=VSS}
C {lab_pin.sym} -280 500 0 1 {name=l_MR3_b lab=VSS}
T {reference, about 1.6 uA at tt} -260 330 0 0 0.2 0.2 {}
T {three long devices in series, no resistor area} -260 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 300 0 0 {name=MOFF L=1 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l_MOFF_d lab=GATE}
C {lab_pin.sym} 80 300 0 0 {name=l_MOFF_g lab=ENB}
C {lab_pin.sym} 120 330 0 1 {name=l_MOFF_s lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l_MOFF_b lab=VSS}
T {pass gate held low with EN low} 130 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CDEC model=cap_mim_m3_1 W=50 L=50 MF=4 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l_CDEC_t lab=VDD}
C {lab_pin.sym} 300 30 0 1 {name=l_CDEC_b lab=GNDCP}
T {20 pF GNDCP decoupling: second plant pole near 6 MHz} 320 -10 0 0 0.2 0.2 {}
C {capa.sym} 100 500 0 0 {name=CG m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 470 0 1 {name=l_CG_p lab=GATE}
C {lab_pin.sym} 100 530 0 1 {name=l_CG_m lab=VSS}
C {capa.sym} 300 500 0 0 {name=CGND m=1 value=50f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 470 0 1 {name=l_CGND_p lab=GNDCP}
C {lab_pin.sym} 300 530 0 1 {name=l_CGND_m lab=VSS}
T {wire loads} 120 560 0 0 0.2 0.2 {}
