* model: pump and drivers with GNDCP held at four levels, VOUT held low, then near its set point, at each

vdd vdd 0 {vdd}
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 PWL(0 0 0.1u 0 0.101u {vdd})
ren en_src en 1k

xphase vdd 0 clk en enb pu1a pd1a pu1b pd1b pu2a pd2a pu2b pd2b phase_gen
xdrv1a vdd 0 gndcp pu1a pd1a p1a cap_driver
xdrv2a vdd 0 gndcp pu2a pd2a p2a cap_driver
xdrv1b vdd 0 gndcp pu1b pd1b p1b cap_driver
xdrv2b vdd 0 gndcp pu2b pd2b p2b cap_driver
xcore vdd vout 0 p1a p2a p1b p2b n1a n1b pump_core
xwells vdd 0 n1a n1b pump_wells
xtank vout vdd tank_cap

* wire loads as in the rail
cw_p1a p1a 0 30f
cw_p2a p2a 0 30f
cw_p1b p1b 0 30f
cw_p2b p2b 0 30f
cw_vout vout 0 50f

* GNDCP held through 1/gm of the pass device (0.3 to 0.45 kOhm in the loop plan) with the
* rail's 20 pF of decoupling, so that the drivers see the ripple they see in the rail
rgndcp gndsrc gndcp 390
xdecouple vdd gndcp sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
* GNDCP at VDD - a1 to VDD - a4 for two segments each; VOUT - VDD at low, then at high, in each
vgndcp gndsrc 0 PWL(0 {vdd} {start} {vdd} {start+1n} {vdd-a1} {start+2*segment} {vdd-a1}
+ {start+2*segment+1n} {vdd-a2} {start+4*segment} {vdd-a2} {start+4*segment+1n} {vdd-a3}
+ {start+6*segment} {vdd-a3} {start+6*segment+1n} {vdd-a4} {start+8*segment} {vdd-a4})
vout vout_src 0 PWL(0 {vdd-0.3} {start} {vdd-0.3}
+ {start+1n} {vdd+low} {start+segment} {vdd+low} {start+segment+1n} {vdd+high} {start+2*segment} {vdd+high}
+ {start+2*segment+1n} {vdd+low} {start+3*segment} {vdd+low} {start+3*segment+1n} {vdd+high} {start+4*segment} {vdd+high}
+ {start+4*segment+1n} {vdd+low} {start+5*segment} {vdd+low} {start+5*segment+1n} {vdd+high} {start+6*segment} {vdd+high}
+ {start+6*segment+1n} {vdd+low} {start+7*segment} {vdd+low} {start+7*segment+1n} {vdd+high} {start+8*segment} {vdd+high})
rout vout_src vout 10

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n {start+8*segment} 0 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata pump.txt i(vout) i(vdd) v(vdd)-v(gndcp)
.endc

.end
