* model: pump and drivers with GNDCP held by a source at three levels, VOUT free at 5 uA, near its open-circuit output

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

vgndcp gndcp 0 PWL(0 {vdd} {start} {vdd} {start+1n} {vdd-a1} {start+segment} {vdd-a1}
+ {start+segment+1n} {vdd-a2} {start+2*segment} {vdd-a2} {start+2*segment+1n} {vdd-a3} {start+3*segment} {vdd-a3})

cload vout 0 20p
iload vout 0 PWL(0 0 {start} 0 {start+0.1u} 5u)

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n {start+3*segment} 0 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata open.txt v(vout)-v(vdd)
.endc

.end
