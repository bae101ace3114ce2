* stability: REFN stepped by 2 % at a fixed load, from a settled state

.include ../spice/rail.spice
.param iload=0

vdd vdd 0 {vdd}
vrefn refn 0 PWL(0 {vdd-1.25} 4u {vdd-1.25} 4.1u {vdd-1.275})
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 1k

xrail vdd 0 en clk refn vout rail
cload vout 0 20p
iload vout 0 {iload}

.ic v(vout)={vdd+2.5} v(xrail.x)={vdd} v(xrail.vamp)={vdd+1.0} v(xrail.gndcp)={vdd-1.6} v(xrail.xpass.t1)={vdd}

.tran 0.5n 10u
.control
set wr_singlescale
set wr_vecnames
run
wrdata stability.txt v(vout)-v(vdd)
.endc

.end
