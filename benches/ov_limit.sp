ov_limit: trip on a slow ramp of X, delay after a step of X, clamp level and VAMP current

.param vdd=3.3
.param vamp_above=0.9

* supplies, each limiter with its own VAMP source so its current can be read
vdd vdd 0 {vdd}
vampsrc vampsrc 0 {vdd+vamp_above}
rvamp vampsrc vamp 10
vlima vampasrc 0 {vdd+vamp_above}
rlima vampasrc vampa 10
vlimb vampbsrc 0 {vdd+vamp_above}
rlimb vampbsrc vampb 10

* arm: both copies armed at 20 ns, copy b disarmed at 2.5 us
varma armasrc 0 pwl(0 0 20n 0 21n {vdd})
rarma armasrc arma 1k
varmb armbsrc 0 pwl(0 0 20n 0 21n {vdd} 2.5u {vdd} 2.501u 0)
rarmb armbsrc armb 1k

* amplifier: INN 20 mV low, so it sources into GATE
venamp enampsrc 0 {vdd}
renamp enampsrc enamp 1k
vinp inpsrc 0 {vdd}
rinp inpsrc inp 1k
vinn innsrc 0 {vdd-20m}
rinn innsrc inn 167k

* pass stage as in start-up: ARM high, Miller branch open, GNDCP fed like the pump at full amplitude
venb enbsrc 0 0
renb enbsrc enb 1k
vpassarm passarmsrc 0 {vdd}
rpassarm passarmsrc passarm 1k
vpassarmb passarmbsrc 0 0
rpassarmb passarmbsrc passarmb 1k

* hold-on releases GATE at 0.5 us in copy a and 0.5 us before the step in copy b,
* so GATE sits at the level of the pass stage's hold network when X moves
vholdba holdbasrc 0 pwl(0 0 0.5u 0 0.501u {vdd})
rholdba holdbasrc holdba 1k
vholdbb holdbbsrc 0 pwl(0 0 1u 0 1.001u {vdd})
rholdbb holdbbsrc holdbb 1k

* copy a: X ramps to VDD + 150 mV between 1 and 3 us and back by 5 us
vxa xasrc 0 pwl(0 {vdd} 1u {vdd} 3u {vdd+150m} 5u {vdd})
rxa xasrc xa 167k
xlima vampa 0 xa vdd gatea arma holdba ov_limit
xampa vamp 0 inp inn gatea enamp error_amp
rgndcpa vdd gndcpa 1k
xpassa vdd 0 gndcpa gatea enb holdba passarm passarmb pass_stage

* copy b: X steps by 150 mV at 1.5 us with a 1 ns edge
vxb xbsrc 0 pwl(0 {vdd} 1.5u {vdd} 1.501u {vdd+150m})
rxb xbsrc xb 167k
xlimb vampb 0 xb vdd gateb armb holdbb ov_limit
xampb vamp 0 inp inn gateb enamp error_amp
rgndcpb vdd gndcpb 1k
xpassb vdd 0 gndcpb gateb enb holdbb passarm passarmb pass_stage

.control
set num_threads=1
save v(vdd) v(xa) v(gatea) v(gateb) i(vlima) i(vlimb)
tran 1n 5u

let trip_mv = -1
let release_mv = -1
let delay_ns = -1
let gate_clamp_v = -1
let armed_ua = -1
let idle_ua = -1
let disarmed_gate_v = -1

* trip and release on the ramp, judged at GATE halfway between its two levels
meas tran gate_start find v(gatea) at=0.95u
meas tran gate_final find v(gatea) at=3u
let gate_half = (gate_start + gate_final)/2
meas tran t_trip when v(gatea)=$&gate_half fall=1 from=1u
meas tran x_trip find v(xa) at=t_trip
meas tran vdd_trip find v(vdd) at=t_trip
let trip_mv = 1e3*(x_trip - vdd_trip)
let gate_clamp_v = gate_final

* GATE rises slowly once released, so the release is read where it leaves the clamp
let gate_open = gate_final + 0.1
meas tran t_release when v(gatea)=$&gate_open rise=1 from=3u
meas tran x_release find v(xa) at=t_release
meas tran vdd_release find v(vdd) at=t_release
let release_mv = 1e3*(x_release - vdd_release)

* delay after the step, to GATE below 0.3 V, where the pass device is off
meas tran t_fall when v(gateb)=0.3 fall=1 from=1.5u
let delay_ns = 1e9*(t_fall - 1.5u)

* VAMP current armed before the ramp, and 2 us after ARM falls
meas tran iarmed avg i(vlima) from=0.8u to=0.95u
meas tran iidle avg i(vlimb) from=4.5u to=5u
let armed_ua = -1e6*iarmed
let idle_ua = -1e6*iidle
meas tran gate_disarmed find v(gateb) at=5u
let disarmed_gate_v = gate_disarmed

echo "trip_mv = $&trip_mv"
echo "release_mv = $&release_mv"
echo "delay_ns = $&delay_ns"
echo "gate_clamp_v = $&gate_clamp_v"
echo "armed_ua = $&armed_ua"
echo "idle_ua = $&idle_ua"
echo "disarmed_gate_v = $&disarmed_gate_v"
.endc

.end
