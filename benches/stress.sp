* stress: enable, start-up, disable and re-enable; every node written for the oxide check,
* and the output at the end of each enable, so that a figure comes from a rail that started

.include ../spice/rail.spice
.param iload=0

vdd vdd 0 {vdd}
vrefn refn 0 {vdd-1.25}
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 PWL(0 0 0.5u 0 0.501u {vdd} 6u {vdd} 6.001u 0 8u 0 8.001u {vdd})
ren en_src en 1k

xrail vdd 0 en clk refn vout rail
cload vout 0 20p
iload vout 0 {iload}

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 13u 0 2n
.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(vout) - v(vdd)
meas tran started_v avg vdiff from=5.9u to=6u
meas tran started_v avg vdiff from=12.9u to=13u
wrdata stress.txt allv
.endc

.end
