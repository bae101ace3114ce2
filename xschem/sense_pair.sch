v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 -560 0 1 {name=p1 lab=VOUT}
C {opin.sym} 520 0 0 0 {name=p2 lab=X}
C {iopin.sym} 100 370 0 0 {name=p3 lab=REFN}
C {iopin.sym} -200 -620 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 440 0 1 {name=p5 lab=VSS}
C {ipin.sym} -140 -80 0 0 {name=p6 lab=ENB}
T {one 125 kOhm unit, W=1 L=384; all six interleaved in layout} -300 -680 0 0 0.25 0.25 {}
T {Rsense, 4 units} -300 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -490 0 0 {name=RS1 W=1 L=384 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 -490 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -390 0 0 {name=RS2 W=1 L=384 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 -390 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -290 0 0 {name=RS3 W=1 L=384 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 -290 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -190 0 0 {name=RS4 W=1 L=384 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 -190 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -80 0 0 {name=MSW L=0.5 W=2 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {sense switch, open with EN low} 120 -115 0 0 0.2 0.2 {}
T {W=2: 3 kOhm, 0.6% of Rsense} 120 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 80 0 0 {name=MDUM L=0.5 W=4 nf=2 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {dummy, always on; twice the switch} 120 45 0 0 0.2 0.2 {}
T {so both legs carry the same share} 120 65 0 0 0.2 0.2 {}
T {Rref, 2 units} -300 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 190 0 0 {name=RR1 W=1 L=384 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 290 0 0 {name=RR2 W=1 L=384 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 190 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 290 0 0 {name=l6 sig_type=std_logic lab=VSS}
N -120 -560 0 -560 {lab=}
N 0 -560 0 -520 {lab=}
N 0 -460 0 -420 {lab=}
N 0 -360 0 -320 {lab=}
N 0 -260 0 -220 {lab=}
N 0 -160 0 -110 {lab=}
N 0 -110 0 -80 {lab=}
N -140 -80 -40 -80 {lab=}
N 0 -50 0 0 {lab=}
N 0 0 420 0 {lab=}
N 420 0 520 0 {lab=}
N 0 0 0 50 {lab=}
N 0 50 0 80 {lab=}
N 0 110 0 160 {lab=}
N 0 220 0 260 {lab=}
N 0 320 0 370 {lab=}
N 0 370 100 370 {lab=}
N -200 440 -100 440 {lab=}
N -100 80 -40 80 {lab=}
N -100 80 -100 440 {lab=}
