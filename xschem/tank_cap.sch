v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l_C1_t lab=VOUT}
C {lab_pin.sym} 0 30 0 1 {name=l_C1_b lab=VDD}
T {10 pF: ripple 65 uA x 25 ns / 30 pF = 54 mV} 20 -10 0 0 0.2 0.2 {}
T {bottom plate on VDD, the quiet side} 20 10 0 0 0.2 0.2 {}
