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
B 4 -60 -20 60 140 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VAMP dir=inout}
L 4 -80 0 -60 0 {}
T {VAMP} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=INP dir=in}
L 4 -80 40 -60 40 {}
T {INP} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=INN dir=in}
L 4 -80 60 -60 60 {}
T {INN} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=OUT dir=out}
L 4 -80 80 -60 80 {}
T {OUT} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=EN dir=in}
L 4 -80 100 -60 100 {}
T {EN} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=LOWB dir=out}
L 4 -80 120 -60 120 {}
T {LOWB} -55 114 0 0 0.2 0.2 {}
T {@symname} -50 -40 0 0 0.3 0.3 {}
T {@name} -50 145 0 0 0.2 0.2 {}
