v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=N1A}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=N1B}
T {deep n-well islands of pump_core against the substrate} -300 -300 0 0 0.3 0.3 {}
T {kept outside the core so that its extracted netlist keeps them} -300 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DDA model=model__parasitic__diode_ps2dn area=106 perim=42 spiceprefix=X}
C {lab_pin.sym} 0 30 0 1 {name=l_DDA_a lab=VSS}
C {lab_pin.sym} 0 -30 0 1 {name=l_DDA_c lab=N1A}
T {diode switch island on node 1A, 106 um2 with its n-well ring} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 0 0 0 {name=DDB model=model__parasitic__diode_ps2dn area=106 perim=42 spiceprefix=X}
C {lab_pin.sym} 300 30 0 1 {name=l_DDB_a lab=VSS}
C {lab_pin.sym} 300 -30 0 1 {name=l_DDB_c lab=N1B}
T {diode switch island on node 1B} 330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 200 0 0 {name=DFA model=model__parasitic__diode_ps2dn area=88 perim=38 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l_DFA_a lab=VSS}
C {lab_pin.sym} 0 170 0 1 {name=l_DFA_c lab=VDD}
T {first switch island on VDD, 88 um2 with its n-well ring} 30 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 200 0 0 {name=DFB model=model__parasitic__diode_ps2dn area=88 perim=38 spiceprefix=X}
C {lab_pin.sym} 300 230 0 1 {name=l_DFB_a lab=VSS}
C {lab_pin.sym} 300 170 0 1 {name=l_DFB_c lab=VDD}
