* model: start-up of the transistors at 50 uA, enable at 0.2 us

vdd vdd 0 {vdd}
vrefn refn 0 {vdd-1.25}
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 PWL(0 0 0.2u 0 0.201u {vdd})
ren en_src en 1k

xrail vdd 0 en clk refn vout rail
cload vout 0 20p
iload vout 0 PWL(0 0 0.2u 0 0.3u 50u)

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 6u 0 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vout)-v(vdd)
.endc

.end
