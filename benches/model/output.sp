* model: the rail's own draw from VOUT, clock stopped

vdd vdd 0 {vdd}
vrefn refn 0 {vdd-1.25}
rclk clk 0 1k
ven en_src 0 PWL(0 0 0.1u 0 0.101u {vdd})
ren en_src en 1k
xrail vdd 0 en clk refn vout rail

* VOUT held at VDD + 2.5 V
vout vout 0 DC {vdd+2.5}

.tran 1n 2u
.control
run
meas tran iout avg i(vout) from=1.5u to=2u
meas tran vx avg v(xrail.x) from=1.5u to=2u
let isense_ua = -iout * 1e6
let ratio = (v(vout)[0] - vx) / (vx - v(refn)[0])
print isense_ua ratio
.endc

.end
