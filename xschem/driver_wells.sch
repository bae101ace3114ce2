v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -160 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 140 0 1 {name=p2 lab=VSS}
T {deep n-wells of the four cap_drivers against the substrate} -200 -300 0 0 0.3 0.3 {}
T {kept outside the driver so that its extracted netlist keeps them} -200 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1A model=model__parasitic__diode_ps2dn area=219 perim=59 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 400 0 0 0 {name=D2A model=model__parasitic__diode_ps2dn area=219 perim=59 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 800 0 0 0 {name=D1B model=model__parasitic__diode_ps2dn area=219 perim=59 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 1200 0 0 0 {name=D2B model=model__parasitic__diode_ps2dn area=219 perim=59 spiceprefix=X}
T {one island per driver on VDD, 15.0 x 14.6 um with its n-well ring} 20 -75 0 0 0.2 0.2 {}
N -100 -160 0 -160 {lab=}
N 0 -160 400 -160 {lab=}
N 400 -160 800 -160 {lab=}
N 800 -160 1200 -160 {lab=}
N 0 -160 0 -30 {lab=}
N 400 -160 400 -30 {lab=}
N 800 -160 800 -30 {lab=}
N 1200 -160 1200 -30 {lab=}
N -100 140 0 140 {lab=}
N 0 140 400 140 {lab=}
N 400 140 800 140 {lab=}
N 800 140 1200 140 {lab=}
N 0 30 0 140 {lab=}
N 400 30 400 140 {lab=}
N 800 30 800 140 {lab=}
N 1200 30 1200 140 {lab=}
