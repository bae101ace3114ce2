* model: the regulation loop with the output held by a source

vdd vdd 0 {vdd}
vrefn refn 0 {vdd-1.25}
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 PWL(0 0 0.1u 0 0.101u {vdd})
ren en_src en 1k
xrail vdd 0 en clk refn vout rail

* VOUT - VDD: a ramp through the hold-on release, a ramp through the limiter's trip,
* a drop back below the set point while still armed (the shortest arming window is
* about 1.1 us), then 0.1 V either side of the set point once the window has closed
vout vout_src 0 PWL(0 {vdd-0.3} 0.1u {vdd-0.3} 0.9u {vdd+2.3} 1.1u {vdd+2.3} 1.4u {vdd+2.9}
+ 1.65u {vdd+2.9} 1.66u {vdd+2.3} 3.2u {vdd+2.3} 3.21u {vdd+2.6} 3.7u {vdd+2.6} 3.71u {vdd+2.4} 4.2u {vdd+2.4})
rout vout_src vout 10

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 4.2u 0 2n
.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(vout) - v(vdd)
let vclk = v(vdd) - v(xrail.gndcp)
meas tran vdd_dc avg v(vdd) from=0.02u to=0.08u
let half = vdd_dc / 2
meas tran t_release when v(xrail.holdb)=$&half rise=1 from=0.12u
meas tran t_disarm when v(xrail.arm)=$&half fall=1 from=0.12u
meas tran t_trip when v(xrail.gate)=0.5 fall=1 from=1.1u
meas tran v_release find vdiff at=t_release
meas tran v_trip find vdiff at=t_trip
meas tran vclk_armed avg vclk from=1.0u to=1.1u
let arm_window_us = (t_disarm - t_release) * 1e6
print v_release v_trip vclk_armed arm_window_us t_release
wrdata loop.txt vclk
.endc

.end
