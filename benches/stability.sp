* stability: REFN stepped by 2 % at a fixed load, 6 us after enable

.include ../spice/rail.spice
.param iload=0

vdd vdd 0 {vdd}
vrefn refn 0 PWL(0 {vdd-1.25} 6u {vdd-1.25} 6.1u {vdd-1.275})
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 PWL(0 0 0.2u 0 0.201u {vdd})
ren en_src en 1k

xrail vdd 0 en clk refn vout rail
cload vout 0 20p
iload vout 0 PWL(0 0 0.2u 0 0.3u {iload})

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 10u 0 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata stability.txt v(vout)-v(vdd)
.endc

.end
