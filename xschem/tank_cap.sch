v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -90 0 1 {name=p1 lab=VOUT}
C {iopin.sym} -100 90 0 1 {name=p2 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=2 spiceprefix=X}
T {10 pF: ripple 65 uA x 25 ns / 30 pF = 54 mV} 100 -25 0 0 0.2 0.2 {}
T {bottom plate on VDD, the quiet side} 100 -5 0 0 0.2 0.2 {}
N -100 -90 0 -90 {lab=}
N 0 -90 0 -30 {lab=}
N -100 90 0 90 {lab=}
N 0 30 0 90 {lab=}
