v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disabled: EN low with the clock running, VDD current from a transient} -680 -360 0 0 0.4 0.4 {}
N -680 -260 -340 -260 {lab=vdd}
N -340 -260 0 -260 {lab=vdd}
N 0 -260 0 -120 {lab=vdd}
N -680 -200 -680 -180 {lab=0}
N -600 -120 -500 -120 {lab=en_src}
N -500 -120 -400 -120 {lab=en_src}
N -400 -60 -400 -40 {lab=en}
N -400 -40 -240 -40 {lab=en}
N -240 -40 -120 -40 {lab=en}
N -600 -60 -600 -40 {lab=0}
N -600 80 -400 80 {lab=clk_src}
N -400 80 -320 80 {lab=clk_src}
N -320 20 -320 0 {lab=clk}
N -320 0 -240 0 {lab=clk}
N -240 0 -120 0 {lab=clk}
N -600 140 -600 160 {lab=0}
N -200 120 -200 80 {lab=refn}
N -200 80 -200 40 {lab=refn}
N -200 40 -120 40 {lab=refn}
N -200 180 -200 200 {lab=0}
N 0 120 0 160 {lab=0}
N 120 0 180 0 {lab=vout}
N 180 0 240 0 {lab=vout}
N 240 0 360 0 {lab=vout}
N 240 60 240 80 {lab=0}
N 360 60 360 80 {lab=0}
C {rail.sym} 0 0 0 0 {name=xrail}
C {devices/vsource.sym} -680 -230 0 0 {name=vdd value=\{vdd\}}
C {devices/gnd.sym} -680 -180 0 0 {name=l1 lab=0}
C {devices/lab_wire.sym} -340 -260 0 0 {name=l2 lab=vdd}
C {devices/vsource.sym} -600 -90 0 0 {name=ven value=0}
C {devices/gnd.sym} -600 -40 0 0 {name=l3 lab=0}
C {devices/lab_wire.sym} -500 -120 0 0 {name=l4 lab=en_src}
C {devices/res.sym} -400 -90 0 0 {name=ren value=1k m=1}
C {devices/lab_wire.sym} -240 -40 0 0 {name=l5 lab=en}
C {devices/vsource.sym} -600 110 0 0 {name=vclk value="PULSE(0 \{vdd\} 0 1n 1n 24n 50n)"}
C {devices/gnd.sym} -600 160 0 0 {name=l6 lab=0}
C {devices/lab_wire.sym} -400 80 0 0 {name=l7 lab=clk_src}
C {devices/res.sym} -320 50 2 0 {name=rclk value=1k m=1}
C {devices/lab_wire.sym} -240 0 0 0 {name=l8 lab=clk}
C {devices/vsource.sym} -200 150 0 0 {name=vrefn value=\{vdd-1.25\}}
C {devices/gnd.sym} -200 200 0 0 {name=l9 lab=0}
C {devices/lab_wire.sym} -200 80 0 0 {name=l10 lab=refn}
C {devices/gnd.sym} 0 160 0 0 {name=l11 lab=0}
C {devices/lab_wire.sym} 180 0 0 0 {name=l12 lab=vout}
C {devices/capa.sym} 240 30 0 0 {name=cload value=20p m=1}
C {devices/gnd.sym} 240 80 0 0 {name=l13 lab=0}
C {devices/isource.sym} 360 30 0 0 {name=iload value=\{iload\}}
C {devices/gnd.sym} 360 80 0 0 {name=l14 lab=0}
C {devices/code_shown.sym} -680 260 0 0 {name=analysis only_toplevel=true value=".param iload=0

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 3u 0 2n
.meas tran idd_avg avg i(vdd) from=2u to=3u
.meas tran idd_ua param='-idd_avg*1e6'"}
