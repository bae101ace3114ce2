v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pre-regulator: native follower from VOUT, its gate one NMOS VGS and one replica VGS above VDD} -300 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 -580 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -300 60 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -500 0 0 {name=RB W=0.35 L=2200 model=res_high_po spiceprefix=X mult=1}
T {2 MOhm: 1 uA at tt} -150 -545 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -500 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=MB1 L=8 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {L = 8, so the sink current barely moves with VOUT} -390 -345 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -300 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {ipin.sym} -140 -180 0 0 {name=p7 lab=EN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -590 0 0 {name=MS1 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {bias off with EN low; the resistor then rests at the diode, so it starts soft at enable} -560 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -220 -560 0 0 {name=MEP L=0.5 W=0.42 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -220 -470 0 0 {name=MEN L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -200 -530 -200 -515 {lab=}
N -200 -515 -200 -500 {lab=}
N -200 -515 -100 -515 {lab=}
N -100 -515 -100 -590 {lab=}
N -100 -590 -20 -590 {lab=}
N -240 -560 -240 -470 {lab=}
N -240 -470 -240 -180 {lab=}
N -240 -180 -140 -180 {lab=}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -300 0 0 {name=MB2 L=8 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -180 0 0 {name=MS2 L=0.5 W=1 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -180 0 0 {name=l10 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -480 0 1 {name=MP1 L=4 W=2 nf=1 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -480 0 0 {name=MP2 L=4 W=4 nf=2 model=pfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {2 uA into the chain, L = 4 for output resistance} 440 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 400 -250 0 0 {name=MR L=1 W=80 nf=8 model=nfet_05v0_nvt
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {replica of the follower at its current density} 480 -295 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -250 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=MN L=1 W=2 nf=1 model=nfet_g5v0d10v5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {VAMP - VDD is its VGS, W/L = 2/1 sets the centre} 480 -145 0 0 0.2 0.2 {}
T {isolated p-well on VDD} 480 -165 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 640 -380 0 0 {name=l13 sig_type=std_logic lab=PG}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 700 -250 0 0 {name=MF L=1 W=400 nf=40 model=nfet_05v0_nvt
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
T {five replicas: 10 uA load at the replica density} 780 -295 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -250 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {opin.sym} 1000 -120 0 0 {name=p15 lab=VAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -60 0 0 {name=CV model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF} 870 -105 0 0 0.2 0.2 {}
N -300 -640 -200 -640 {lab=}
N -200 -640 20 -640 {lab=}
N -200 -640 -200 -590 {lab=}
N -200 -560 -200 -590 {lab=}
N 100 -580 220 -580 {lab=}
N 220 -580 420 -580 {lab=}
N 420 -580 720 -580 {lab=}
N -300 60 -200 60 {lab=}
N -200 60 20 60 {lab=}
N -200 -440 -200 60 {lab=}
N -200 -470 -200 -440 {lab=}
N 20 60 220 60 {lab=}
N 20 -640 20 -620 {lab=}
N 20 -560 20 -530 {lab=}
N 20 -590 20 -620 {lab=}
N 20 -470 20 -380 {lab=}
N 20 -380 20 -330 {lab=}
N -20 -300 -20 -380 {lab=}
N -20 -380 20 -380 {lab=}
N 20 -270 20 60 {lab=}
N 20 -380 160 -380 {lab=}
N 160 -380 160 -300 {lab=}
N 160 -300 180 -300 {lab=}
N 220 -270 220 -210 {lab=}
N 220 -150 220 60 {lab=}
N 220 -510 220 -580 {lab=}
N 220 -480 220 -510 {lab=}
N 220 -450 220 -400 {lab=}
N 220 -400 220 -330 {lab=}
N 220 -400 300 -400 {lab=}
N 300 -400 300 -480 {lab=}
N 260 -480 300 -480 {lab=}
N 300 -480 380 -480 {lab=}
N 420 -510 420 -580 {lab=}
N 420 -480 420 -510 {lab=}
N 420 -450 420 -380 {lab=}
N 420 -380 420 -330 {lab=}
N 420 -330 420 -280 {lab=}
N 380 -250 380 -330 {lab=}
N 380 -330 420 -330 {lab=}
N 420 -220 420 -170 {lab=}
N 420 -170 420 -130 {lab=}
N 380 -100 380 -170 {lab=}
N 380 -170 420 -170 {lab=}
N 420 -100 420 -70 {lab=}
N 420 -70 420 0 {lab=}
N 420 0 850 0 {lab=}
N 850 0 1000 0 {lab=}
N 420 -380 640 -380 {lab=}
N 640 -380 640 -250 {lab=}
N 640 -250 680 -250 {lab=}
N 720 -280 720 -580 {lab=}
N 720 -220 720 -120 {lab=}
N 720 -120 850 -120 {lab=}
N 850 -120 1000 -120 {lab=}
N 850 -120 850 -90 {lab=}
N 850 -30 850 0 {lab=}
