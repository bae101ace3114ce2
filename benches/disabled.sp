* disabled: EN low with the clock running, VDD current from a transient

.include ../spice/rail.spice
.param iload=0

vdd vdd 0 {vdd}
vrefn refn 0 {vdd-1.25}
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 0
ren en_src en 1k

xrail vdd 0 en clk refn vout rail
cload vout 0 20p
iload vout 0 {iload}

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 3u 0 2n
.meas tran idd_avg avg i(vdd) from=2u to=3u
.meas tran idd_ua param='-idd_avg*1e6'

.end
