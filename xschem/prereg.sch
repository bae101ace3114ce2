v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 -520 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=EN}
C {opin.sym} -200 -440 0 0 {name=p5 lab=VAMP}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 -600 0 0 {name=M1
L=1
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
C {lab_pin.sym} 120 -630 0 1 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 80 -600 0 0 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 120 -570 0 1 {name=l3 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 120 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {wide, so its VGS stays low at 8 uA} 140 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 -600 0 0 {name=R1
W=1
L=1400
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 660 -630 0 0 {name=l5 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 660 -570 0 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 640 -600 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {about 460 kOhm, 1.8 uA leg} 700 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -600 0 0 {name=R2
W=1
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 -630 0 0 {name=l8 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 -570 0 0 {name=l9 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1200 -600 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {about 200 kOhm, the added drop} 1260 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 -600 0 0 {name=M2
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1800 -630 0 1 {name=l11 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1760 -600 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 -570 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 -600 0 1 {name=l14 sig_type=std_logic lab=PD}
T {the only return of the leg} 1820 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -380 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -410 0 0 {name=l15 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 100 -350 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {about 1.8 pF} 140 -340 0 0 0.2 0.2 {}
C {capa.sym} 660 -380 0 0 {name=C2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 660 -410 0 0 {name=l17 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 660 -350 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {wire load} 700 -340 0 0 0.2 0.2 {}
