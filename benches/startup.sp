* startup: enable at 0.2 us, VOUT - VDD 15 us after enable; the load draws ipre while EN is low

.include ../spice/rail.spice
.param iload=50u
.param ipre=0

vdd vdd 0 {vdd}
vrefn refn 0 {vdd-1.25}
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 PWL(0 0 0.2u 0 0.201u {vdd})
ren en_src en 1k

xrail vdd 0 en clk refn vout rail
cload vout 0 20p

* load current, falling to zero as VOUT reaches VSS
vload load 0 PWL(0 {ipre} 0.2u {ipre} 0.3u {iload})
bload vout 0 i = v(load) * (1 - exp(-v(vout) / 0.25))

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 15.2u 0 2n
.save v(vout) v(vdd) i(vdd)
.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(vout) - v(vdd)
meas tran vout_minus_vdd avg vdiff from=15.15u to=15.2u
meas tran peak_v max vdiff from=0.2u to=15.2u
meas tran ripple_v pp v(vout) from=14.2u to=15.2u
meas tran idd_avg avg i(vdd) from=14.2u to=15.2u
let ripple_mv = ripple_v * 1000
let idd_ua = -idd_avg * 1e6
print ripple_mv idd_ua
wrdata startup.txt v(vout)-v(vdd)
.endc

.end
