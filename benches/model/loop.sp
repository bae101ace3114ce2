* model: hold-on, ceiling and loop of the rail with VOUT held by a source

vdd vdd 0 {vdd}
vrefn refn 0 {vdd-1.25}
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 PWL(0 0 0.1u 0 0.101u {vdd})
ren en_src en 1k
xrail vdd 0 en clk refn vout rail

* VOUT - VDD: held low through the hold-on's ramp, a ramp through the release to a level in
* deficit, out of the deficit to 0.1 V below the set point, 0.1 V either side of it once the
* arming window has closed, 0.5 V above it and back into deficit for the slew, a slow ramp
* out of the deficit, then a ramp down through the hold-on's return
vout vout_src 0 PWL(0 {vdd-0.3} 1.6u {vdd-0.3} 2.1u {vdd+1.9} 3.6u {vdd+1.9} 4.1u {vdd+2.4}
+ 7u {vdd+2.4} 7.01u {vdd+2.6} 7.5u {vdd+2.6} 7.51u {vdd+2.4} 8u {vdd+2.4} 8.01u {vdd+3} 8.8u {vdd+3}
+ 8.81u {vdd+1.9} 9.6u {vdd+1.9} 12.1u {vdd+2.4} 13.1u {vdd+0.4})
rout vout_src vout 10

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 13.1u 0 2n
.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(vout) - v(vdd)
meas tran vdd_dc avg v(vdd) from=0.02u to=0.08u
let half = vdd_dc / 2
meas tran t_release when v(xrail.holdb)=$&half rise=1 from=0.12u
meas tran t_sufficient when v(xrail.lowb)=$&half rise=1 from=3.6u
meas tran t_disarm when v(xrail.arm)=$&half fall=1 from=3.6u
meas tran v_release find vdiff at=t_release
meas tran t_deficit_end when v(xrail.lowb)=$&half rise=1 from=9.7u
meas tran v_deficit find vdiff at=t_deficit_end
meas tran t_return when v(xrail.holdb)=$&half fall=1 from=12.1u
meas tran v_return find vdiff at=t_return
let arm_window_us = (t_disarm - t_sufficient) * 1e6
print t_release v_release v_return v_deficit arm_window_us
wrdata loop.txt v(vdd)-v(xrail.gndcp)
.endc

.end
