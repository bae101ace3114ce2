v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 80 -90 100 -90 {}
L 4 -100 90 -80 90 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDD dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=VOUT dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=VSS dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=P1A dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=P2A dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=P1B dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=P2B dir=in}
B 5 97.5 27.5 102.5 32.5 {name=N1A dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=N1B dir=inout}
T {VDD} -75 -97 0 0 0.2 0.2 {}
T {VOUT} 75 -97 0 1 0.2 0.2 {}
T {VSS} -75 83 0 0 0.2 0.2 {}
T {P1A} -75 -57 0 0 0.2 0.2 {}
T {P2A} -75 -37 0 0 0.2 0.2 {}
T {P1B} -75 -17 0 0 0.2 0.2 {}
T {P2B} -75 3 0 0 0.2 0.2 {}
T {N1A} 75 23 0 1 0.2 0.2 {}
T {N1B} 75 43 0 1 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 115 0 0 0.2 0.2 {hcenter=true}
