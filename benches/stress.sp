* stress: enable, start-up, disable, re-enable, then VDD to 1.8 V for 0.7 us and back; every
* node written for the oxide check, and the output at the end of each stretch, so that a
* figure comes from a rail that started

.include ../spice/rail.spice
.param iload=0

vdd vdd 0 PWL(0 {vdd} 13u {vdd} 13.1u 1.8 13.8u 1.8 13.9u {vdd})
vrefn vdd refn 1.25
* clock and enable from logic on the same VDD
vclkunit clk_unit 0 PULSE(0 1 0 1n 1n 24n 50n)
bclk clk_src 0 v = v(vdd) * v(clk_unit)
rclk clk_src clk 1k
venunit en_unit 0 PWL(0 0 0.5u 0 0.501u 1 6u 1 6.001u 0 8u 0 8.001u 1)
ben en_src 0 v = v(vdd) * v(en_unit)
ren en_src en 1k

xrail vdd 0 en clk refn vout rail
cload vout 0 20p
iload vout 0 {iload}

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 17u 0 2n
.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(vout) - v(vdd)
meas tran started_v avg vdiff from=5.9u to=6u
meas tran started_v avg vdiff from=12.9u to=13u
meas tran started_v avg vdiff from=16.9u to=17u
wrdata stress.txt allv
.endc

.end
