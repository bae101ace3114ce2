v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
L 4 -40 -50 -40 -30 {}
L 4 -40 50 -40 30 {}
L 4 0 50 0 30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 100 -10 80 -10 {}
B 5 -42.5 -52.5 -37.5 -47.5 {name=VDD dir=inout}
B 5 -42.5 47.5 -37.5 52.5 {name=VSS dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=GNDCP dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=PU dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=PD dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=OUT dir=out}
T {VDD} -50 -26 0 0 0.2 0.2 {}
T {VSS} -50 14 0 0 0.2 0.2 {}
T {GNDCP} -10 14 0 0 0.2 0.2 {}
T {PU} -75 -16 0 0 0.2 0.2 {}
T {PD} -75 4 0 0 0.2 0.2 {}
T {OUT} 75 -16 0 1 0.2 0.2 {}
T {@symname} -70 55 0 0 0.25 0.25 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
