* restart: VOUT pulled to VDD through 1 kOhm for 1 us from regulation at 50 uA, then released

.include ../spice/rail.spice
.param iload=50u

vdd vdd 0 {vdd}
vrefn refn 0 {vdd-1.25}
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 PWL(0 0 0.2u 0 0.201u {vdd})
ren en_src en 1k

xrail vdd 0 en clk refn vout rail
cload vout 0 20p
iload vout 0 PWL(0 0 0.2u 0 0.3u {iload})

* the pull-down: 1 kOhm to VDD while the control is high, from 4 to 5 us
vpull pull 0 PWL(0 0 4u 0 4.01u 1 5u 1 5.01u 0)
spull vout vpd pull 0 pullswitch
rpull vpd vdd 1k
.model pullswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 15u 0 2n
.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(vout) - v(vdd)
meas tran pulled_v avg vdiff from=4.9u to=5u
meas tran vout_minus_vdd avg vdiff from=14.95u to=15u
meas tran peak_v max vdiff from=5u to=15u
wrdata restart.txt v(vout)-v(vdd)
.endc

.end
