* model: VOUT of the rail with EN low and no load

vdd vdd 0 {vdd}
vrefn refn 0 {vdd-1.25}
rclk clk 0 1k
ven en 0 0
xrail vdd 0 en clk refn vout rail
cload vout 0 20p

.control
op
let v_off = v(vout) - v(vdd)
print v_off
.endc

.end
