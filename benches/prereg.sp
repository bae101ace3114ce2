prereg: VAMP above VDD and the native's gate, with the real loads on VAMP
.param vdd=3.3

* supplies and controls, each through 1 kOhm
vdd vdd 0 {vdd}
ven ensrc 0 pwl(0 0 0.5u 0 0.505u {vdd})
ren ensrc en 1k
vlow lowsrc 0 0
rlow lowsrc low 1k
vhigh highsrc 0 {vdd}
rhigh highsrc high 1k

* pump output through its output resistance. The source sits 0.1 V above each target to
* cover the drop across 6 kOhm: VDD - 0.5 V, then VDD + 2.5 V, a dip to VDD + 2.0 V and
* the start-up peak of VDD + 3.8 V.
vpump pumpsrc 0 pwl(0 {vdd-0.5} 1u {vdd-0.5} 2u {vdd+2.6} 5.5u {vdd+2.6} 6u {vdd+2.1}
+ 7u {vdd+2.1} 7.5u {vdd+2.6} 8u {vdd+2.6} 9u {vdd+3.9} 10u {vdd+3.9})
rpump pumpsrc vout 6k
cout vout vdd 30p

* the cell, with its own supply currents sensed
vsout vout voutcell 0
vsdd vdd vddcell 0
vsamp vampcell vamp 0
xpre voutcell vddcell 0 en vampcell prereg

* amplifier as in the rail, X at VDD through the divider
rinp vdd inp 1k
rinn vdd inn 167k
xamp vamp 0 inp inn amp en lowb error_amp

* pass stage in regulation: hold-on off
rgndcp vdd gndcp 10k
xpass vdd 0 gndcp amp gate en low high pass_stage

* detector on VOUT and VAMP
xhold vout vamp vdd 0 en lowb holdb arm armb hold_on

.control
set num_threads=1
save v(vdd) v(vout) v(vamp) v(xpre.pg) i(vsout) i(vsdd) i(vsamp)
tran 5n 10u

* impossible values until measured
let vamp_minus_vdd = -9
let native_gate_v = -9
let vout_minus_vdd = -9
let vamp_droop_mv = -9999
let vout_lift_v = -9

meas tran vdd_avg avg v(vdd) from=4.5u to=5.5u
meas tran vout_avg avg v(vout) from=4.5u to=5.5u
meas tran vamp_avg avg v(vamp) from=4.5u to=5.5u
meas tran vamp_dip avg v(vamp) from=6.5u to=7u
meas tran vout_peak max v(vout) from=9u to=10u
meas tran gate_max max v(xpre.pg) from=0 to=10u
meas tran own_vout avg i(vsout) from=4.5u to=5.5u
meas tran own_vamp avg i(vsamp) from=4.5u to=5.5u
meas tran own_vdd avg i(vsdd) from=4.5u to=5.5u
meas tran off_vout avg i(vsout) from=0.2u to=0.45u
meas tran off_vdd avg i(vsdd) from=0.2u to=0.45u

let vamp_minus_vdd = vamp_avg - vdd_avg
let native_gate_v = gate_max
let vout_minus_vdd = vout_avg - vdd_avg
let vamp_droop_mv = 1e3*(vamp_avg - vamp_dip)
let vout_lift_v = vout_peak - vdd_avg
let chain_vout_ua = 1e6*(own_vout - own_vamp)
let load_vamp_ua = 1e6*own_vamp
let net_vdd_ua = 1e6*own_vdd
let disabled_vout_na = 1e9*off_vout
let disabled_vdd_na = 1e9*off_vdd
echo "vamp_minus_vdd = $&vamp_minus_vdd"
echo "native_gate_v = $&native_gate_v"
echo "vout_minus_vdd = $&vout_minus_vdd"
echo "vamp_droop_mv = $&vamp_droop_mv"
echo "vout_lift_v = $&vout_lift_v"
echo "chain_vout_ua = $&chain_vout_ua"
echo "load_vamp_ua = $&load_vamp_ua"
echo "net_vdd_ua = $&net_vdd_ua"
echo "disabled_vout_na = $&disabled_vout_na"
echo "disabled_vdd_na = $&disabled_vdd_na"
.endc

.end
