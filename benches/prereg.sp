prereg: VAMP above VDD with the amplifier and the limiter as its load

.param vdd=3.3

vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
ren ensrc en 1k

* pump output: VDD - 0.5 V while disabled, then VDD + 2.5 V from 1 us, 6 kOhm output resistance
vpump pumpsrc 0 pwl(0 {vdd-0.5} 1u {vdd-0.5} 1.5u {vdd+2.5})
rpump pumpsrc vout 6k
cout vout vdd 30p

xpre vout vdd 0 en vamp prereg

* loads biased as in the rail
rinp vdd inp 1k
rinn vdd inn 167k
rx vdd x 167k
xamp vamp 0 inp inn gate en error_amp
xlim vamp 0 x vdd gate en ov_limit
xpass drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
rdrain vdd drain 10k
cgate gate 0 0.1p

.control
set num_threads=1
save v(vdd) v(vout) v(vamp) v(xpre.pg) i(vpump)
tran 5n 10u
meas tran vamp_avg avg v(vamp) from=8u to=10u
meas tran vdd_avg avg v(vdd) from=8u to=10u
meas tran vout_avg avg v(vout) from=8u to=10u
meas tran gate_max max v(xpre.pg) from=1u to=10u
meas tran ivout avg i(vpump) from=8u to=10u
let vamp_minus_vdd = vamp_avg - vdd_avg
let vout_minus_vdd = vout_avg - vdd_avg
let vout_current_ua = -1e6*ivout
echo "vamp_minus_vdd = $&vamp_minus_vdd"
echo "vout_minus_vdd = $&vout_minus_vdd"
echo "vout_current_ua = $&vout_current_ua"
echo "native_gate_v = $&gate_max"
.endc

.end
