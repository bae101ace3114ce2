* model: pump and drivers with GNDCP held at one level, load steps at the pump's limit and near the set point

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

* 20 uA while VOUT rises at the pump's limit, 250 uA from 0.3 us, which turns it down while
* still at the limit, then 5 uA and 75 uA near the set point
vgndcp gndsrc 0 PWL(0 {vdd} 0.1u {vdd} 0.11u {vdd-amplitude})
cload vout 0 20p
iload vout 0 PWL(0 0 0.1u 0 0.12u 20u 0.3u 20u 0.31u 250u 0.6u 250u 0.61u 5u 2.5u 5u 2.52u 75u)

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 4u 0 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata load.txt v(vout)-v(vdd) v(vdd)-v(gndcp)
.endc

.end
