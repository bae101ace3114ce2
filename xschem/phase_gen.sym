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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -40 -120 -40 -100 {}
L 4 -40 120 -40 100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 100 -80 80 -80 {}
L 4 100 -60 80 -60 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 100 60 80 60 {}
L 4 100 80 80 80 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VDD dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=CLK dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=EN dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=ENB dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=PU1A dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=PD1A dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=PU1B dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=PD1B dir=out}
B 5 97.5 17.5 102.5 22.5 {name=PU2A dir=out}
B 5 97.5 37.5 102.5 42.5 {name=PD2A dir=out}
B 5 97.5 57.5 102.5 62.5 {name=PU2B dir=out}
B 5 97.5 77.5 102.5 82.5 {name=PD2B dir=out}
T {VDD} -50 -96 0 0 0.2 0.2 {}
T {VSS} -50 84 0 0 0.2 0.2 {}
T {CLK} -75 -86 0 0 0.2 0.2 {}
T {EN} -75 -66 0 0 0.2 0.2 {}
T {ENB} 75 -86 0 1 0.2 0.2 {}
T {PU1A} 75 -66 0 1 0.2 0.2 {}
T {PD1A} 75 -46 0 1 0.2 0.2 {}
T {PU1B} 75 -26 0 1 0.2 0.2 {}
T {PD1B} 75 -6 0 1 0.2 0.2 {}
T {PU2A} 75 14 0 1 0.2 0.2 {}
T {PD2A} 75 34 0 1 0.2 0.2 {}
T {PU2B} 75 54 0 1 0.2 0.2 {}
T {PD2B} 75 74 0 1 0.2 0.2 {}
T {@symname} -70 125 0 0 0.25 0.25 {}
T {@name} -70 -140 0 0 0.2 0.2 {}
