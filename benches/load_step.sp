* load_step: 5 to 50 uA and back with 100 ns edges, each level held 6 us after 6 us of start-up;
* the load starts with the enable, as in the start-up bench, so VOUT is never pulled below VSS

.include ../spice/rail.spice
.param iload=0

vdd vdd 0 {vdd}
vrefn refn 0 {vdd-1.25}
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 PWL(0 0 0.2u 0 0.201u {vdd})
ren en_src en 1k

xrail vdd 0 en clk refn vout rail
cload vout 0 20p
istep vout 0 PWL(0 0 0.2u 0 0.3u 5u 6u 5u 6.1u 50u 12u 50u 12.1u 5u)

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 18u 0 2n
.control
set wr_singlescale
set wr_vecnames
run
meas tran ripple_v pp v(vout) from=5.5u to=6u
let light_ripple_mv = ripple_v * 1000
print light_ripple_mv
wrdata load_step.txt v(vout)-v(vdd)
.endc

.end
