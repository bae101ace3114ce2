v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 300 -160 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 140 0 1 {name=p2 lab=VSS}
C {iopin.sym} -100 -100 0 1 {name=p3 lab=N1A}
C {iopin.sym} 1300 -100 0 0 {name=p4 lab=N1B}
T {deep n-well islands of pump_core against the substrate} -200 -300 0 0 0.3 0.3 {}
T {kept outside the core so that its extracted netlist keeps them} -200 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DDA model=model__parasitic__diode_ps2dn area=106 perim=42 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 400 0 0 0 {name=DFA model=model__parasitic__diode_ps2dn area=88 perim=38 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 800 0 0 0 {name=DFB model=model__parasitic__diode_ps2dn area=88 perim=38 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1200 0 0 0 {name=DDB model=model__parasitic__diode_ps2dn area=106 perim=42 spiceprefix=X}
T {diode switch island on node 1A, 106 um2 with its n-well ring} 20 -75 0 0 0.2 0.2 {}
T {first switch island on VDD, 88 um2 with its n-well ring} 420 -75 0 0 0.2 0.2 {}
T {diode switch island on node 1B} 1220 -75 0 0 0.2 0.2 {}
N 300 -160 400 -160 {lab=}
N 400 -160 800 -160 {lab=}
N 400 -160 400 -30 {lab=}
N 800 -160 800 -30 {lab=}
N -100 -100 0 -100 {lab=}
N 0 -100 0 -30 {lab=}
N 1200 -100 1300 -100 {lab=}
N 1200 -100 1200 -30 {lab=}
N -100 140 0 140 {lab=}
N 0 140 400 140 {lab=}
N 400 140 800 140 {lab=}
N 800 140 1200 140 {lab=}
N 0 30 0 140 {lab=}
N 400 30 400 140 {lab=}
N 800 30 800 140 {lab=}
N 1200 30 1200 140 {lab=}
