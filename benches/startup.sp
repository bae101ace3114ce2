* startup: enable at 1 us, VOUT - VDD 15 us after enable

.include ../spice/rail.spice
.param iload=50u

vdd vdd 0 {vdd}
vrefn refn 0 {vdd-1.25}
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 PWL(0 0 1u 0 1.001u {vdd})
ren en_src en 1k

xrail vdd 0 en clk refn vout rail
cload vout 0 20p
iload vout 0 PWL(0 0 1u 0 1.1u {iload})

.tran 0.5n 16u
.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(vout) - v(vdd)
meas tran vout_minus_vdd avg vdiff from=15.95u to=16u
meas tran ripple_v pp v(vout) from=15u to=16u
meas tran idd_avg avg i(vdd) from=15u to=16u
let ripple_mv = ripple_v * 1000
let idd_ua = -idd_avg * 1e6
print ripple_mv idd_ua
wrdata startup.txt v(vout)-v(vdd)
.endc

.end
