ov_limit: trip point on a slow ramp of X and delay after a step of X

.param vdd=3.3
.param vamp_above=1.0

* supplies and enable
vdd vdd 0 {vdd}
vamp vamp 0 {vdd+vamp_above}
ven ensrc 0 {vdd}
ren ensrc en 1k

* the amplifier drives GATE up against the limiter, its worst case
vinp inpsrc 0 {vdd}
rinp inpsrc inp 1k
vinn innsrc 0 {vdd-20m}
rinn innsrc inn 167k

* copy a: X ramps slowly from VDD to VDD + 150 mV
vxa xasrc 0 pwl(0 {vdd} 0.5u {vdd} 5.5u {vdd+150m})
rxa xasrc xa 167k
xlima vamp 0 xa vdd gatea en ov_limit
xampa vamp 0 inp inn gatea en error_amp
xpassa draina gatea 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
rdraina vdd draina 10k
cgatea gatea 0 0.1p

* copy b: X steps by 150 mV at 4 us with a 1 ns edge
vxb xbsrc 0 pwl(0 {vdd} 4u {vdd} 4.001u {vdd+150m})
rxb xbsrc xb 167k
xlimb vamp 0 xb vdd gateb en ov_limit
xampb vamp 0 inp inn gateb en error_amp
xpassb drainb gateb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
rdrainb vdd drainb 10k
cgateb gateb 0 0.1p

.control
set num_threads=1
save v(vdd) v(xa) v(gatea) v(gateb) i(vamp)
tran 0.2n 5.5u

meas tran t_trip when v(gatea)=0.3 fall=1
meas tran x_trip find v(xa) at=t_trip
meas tran vdd_trip find v(vdd) at=t_trip
let trip_mv = 1e3*(x_trip - vdd_trip)
echo "trip_mv = $&trip_mv"

meas tran gate_before find v(gateb) at=3.99u
meas tran t_fall when v(gateb)=0.5 fall=1 from=4u
let delay_ns = 1e9*(t_fall - 4u)
echo "gate_before_v = $&gate_before"
echo "delay_ns = $&delay_ns"
.endc

.end
