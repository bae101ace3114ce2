v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VOUT}
C {opin.sym} -400 -270 0 0 {name=p2 lab=X}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=REFN}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=ENB}
T {one 125 kOhm unit, W=1 L=384; all six interleaved in layout} -200 -380 0 0 0.25 0.25 {}
T {Rsense, 4 units} 0 -340 0 0 0.3 0.3 {}
T {Rref, 2 units} 600 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RS1 W=1 L=384 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l_RS1_p lab=VOUT}
C {lab_pin.sym} 0 -170 0 1 {name=l_RS1_m lab=S1}
C {lab_pin.sym} -20 -200 0 0 {name=l_RS1_b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -200 0 0 {name=RS2 W=1 L=384 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -230 0 1 {name=l_RS2_p lab=S1}
C {lab_pin.sym} 100 -170 0 1 {name=l_RS2_m lab=S2}
C {lab_pin.sym} 80 -200 0 0 {name=l_RS2_b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RS3 W=1 L=384 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 1 {name=l_RS3_p lab=S2}
C {lab_pin.sym} 200 -170 0 1 {name=l_RS3_m lab=S3}
C {lab_pin.sym} 180 -200 0 0 {name=l_RS3_b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=RS4 W=1 L=384 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 1 {name=l_RS4_p lab=S3}
C {lab_pin.sym} 300 -170 0 1 {name=l_RS4_m lab=S4}
C {lab_pin.sym} 280 -200 0 0 {name=l_RS4_b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MSW L=0.5 W=2 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l_MSW_d lab=X}
C {lab_pin.sym} 280 0 0 0 {name=l_MSW_g lab=ENB}
C {lab_pin.sym} 320 -30 0 1 {name=l_MSW_s lab=S4}
C {lab_pin.sym} 320 0 0 1 {name=l_MSW_b lab=S4}
T {sense switch, open with EN low} 330 -40 0 0 0.2 0.2 {}
T {W=2: 3 kOhm, 0.6% of Rsense} 330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MDUM L=0.5 W=4 nf=2 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l_MDUM_d lab=R1}
C {lab_pin.sym} 580 0 0 0 {name=l_MDUM_g lab=VSS}
C {lab_pin.sym} 620 -30 0 1 {name=l_MDUM_s lab=X}
C {lab_pin.sym} 620 0 0 1 {name=l_MDUM_b lab=X}
T {dummy, always on; twice the switch} 630 -40 0 0 0.2 0.2 {}
T {so both legs carry the same share} 630 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=RR1 W=1 L=384 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -230 0 1 {name=l_RR1_p lab=R1}
C {lab_pin.sym} 600 -170 0 1 {name=l_RR1_m lab=R2}
C {lab_pin.sym} 580 -200 0 0 {name=l_RR1_b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -200 0 0 {name=RR2 W=1 L=384 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -230 0 1 {name=l_RR2_p lab=R2}
C {lab_pin.sym} 700 -170 0 1 {name=l_RR2_m lab=REFN}
C {lab_pin.sym} 680 -200 0 0 {name=l_RR2_b lab=VSS}
C {capa.sym} 450 200 0 0 {name=CX m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 450 170 0 1 {name=l_CX_p lab=X}
C {lab_pin.sym} 450 230 0 1 {name=l_CX_m lab=VSS}
T {X wiring and amplifier inputs} 470 190 0 0 0.2 0.2 {}
