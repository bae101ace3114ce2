* supply_return: VDD falls to vdip and returns within 1 us, from regulation at 50 uA;
* VOUT - VDD 10 us after VDD is back, its peak after the return and its peak during the dip

.include ../spice/rail.spice
.param iload=50u
.param vdip=1.8

* VDD is below 2.7 V for less than 0.9 us; REFN, the clock and EN follow it
vdd vdd 0 PWL(0 {vdd} 5u {vdd} 5.1u {vdip} 5.8u {vdip} 5.9u {vdd})
vrefn vdd refn 1.25
vclkunit clk_unit 0 PULSE(0 1 0 1n 1n 24n 50n)
bclk clk_src 0 v = v(vdd) * v(clk_unit)
rclk clk_src clk 1k
venunit en_unit 0 PWL(0 0 0.2u 0 0.201u 1)
ben en_src 0 v = v(vdd) * v(en_unit)
ren en_src en 1k

xrail vdd 0 en clk refn vout rail
cload vout 0 20p
iload vout 0 PWL(0 0 0.2u 0 0.3u {iload})

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 15.95u 0 2n
.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(vout) - v(vdd)
meas tran settled_v avg vdiff from=4.9u to=5u
meas tran vout_minus_vdd avg vdiff from=15.85u to=15.9u
meas tran return_peak_v max vdiff from=5.9u to=15.95u
meas tran dip_peak_v max vdiff from=5u to=5.9u
wrdata supply_return.txt v(vout)-v(vdd)
.endc

.end
