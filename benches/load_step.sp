* load_step: 5 to 50 uA and back with 100 ns edges, from a settled state

.include ../spice/rail.spice
.param iload=0

vdd vdd 0 {vdd}
vrefn refn 0 {vdd-1.25}
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 1k

xrail vdd 0 en clk refn vout rail
cload vout 0 20p
istep vout 0 PWL(0 5u 3u 5u 3.1u 50u 7u 50u 7.1u 5u)

* start near the 5 uA operating point, start-up window over, so that only the loop has to settle
.ic v(vout)={vdd+2.5} v(xrail.x)={vdd} v(xrail.vamp)={vdd+1.0} v(xrail.gndcp)={vdd-1.6} v(xrail.xpass.t1)={vdd}

.tran 0.5n 11u
.control
set wr_singlescale
set wr_vecnames
run
wrdata load_step.txt v(vout)-v(vdd)
.endc

.end
