v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path rail.sym]]/../spice/rail.spice])"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=EN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=CLK dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=REFN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=VOUT dir=out}
T {VDD} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
T {EN} -95 -46 0 0 0.2 0.2 {}
T {CLK} -95 -6 0 0 0.2 0.2 {}
T {REFN} -95 34 0 0 0.2 0.2 {}
T {VOUT} 95 -6 0 1 0.2 0.2 {}
T {VDD + 2.5 V} 0 30 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 10 -140 0 0 0.2 0.2 {}
