* powerup: VDD ramped from 0 in 2 us with EN tied high

.include ../spice/rail.spice
.param iload=0

vdd vdd 0 PWL(0 0 2u {vdd})
vrefn refn 0 PWL(0 0 2u {vdd-1.25})
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ren vdd en 1k

xrail vdd 0 en clk refn vout rail
cload vout 0 20p
iload vout 0 {iload}

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 15u 0 2n
.meas tran vout_minus_vdd avg par('v(vout)-v(vdd)') from=14.95u to=15u

.end
