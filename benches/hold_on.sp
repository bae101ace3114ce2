hold_on: release on a slow VOUT ramp, arming window, and restore after a pull-down
.param vdd=3.3

* supplies, EN at 0.3 us through 1 kOhm
vdd vdd 0 {vdd}
ven ensrc 0 pwl(0 0 0.3u 0 0.305u {vdd})
ren ensrc en 1k
venb enbsrc 0 pwl(0 {vdd} 0.3u {vdd} 0.305u 0)
renb enbsrc enb 1k

* pump output through its output resistance, from VDD - 0.5 V up to VDD + 2.5 V
vpump pumpsrc 0 pwl(0 {vdd-0.5} 0.5u {vdd-0.5} 2.5u {vdd+2.5})
rpump pumpsrc vout 6k
cout vout vdd 30p

* VOUT pulled to VDD through 1 kOhm from 6 us to 7 us by a PMOS switch
vpull pullsrc 0 pwl(0 {vdd+4} 6u {vdd+4} 6.005u 0 7u 0 7.005u {vdd+4})
rpullgate pullsrc pullgate 1k
xpull vout pullgate pulls vout sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
rpull pulls vdd 1k

* VAMP from the real pre-regulator
xpre vout vdd 0 en vamp prereg

* the cell, with its own supply currents sensed
vsout vout voutcell 0
vsdd vdd vddcell 0
xhold voutcell vamp vddcell 0 en lowb holdb arm armb hold_on

* loads as in the rail, X at VDD through the divider
rinp vdd inp 1k
rinn vdd inn 167k
xamp vamp 0 inp inn amp en lowb error_amp
rgndcp vdd gndcp 10k
vrefn vdd refn 1.25
xpass vdd 0 gndcp amp gate en enb holdb pass_stage
xceil vdd 0 gndcp refn gate arm armb ceiling

.control
set num_threads=1
save v(vdd) v(vout) v(vamp) v(holdb) v(arm) v(armb) v(xhold.ready) i(vsout) i(vsdd)
tran 2n 8u

* impossible values until measured
let holdon_release_v = -9
let arm_window_us = -9
let holdon_restore_ns = -9
let holdon_steady_v = -9
let arm_steady_v = -9
let trip_vamp_v = -9

meas tran vdd_dc avg v(vdd) from=0.1u to=0.25u
let half = vdd_dc/2
meas tran t_release when v(holdb)=$&half rise=1 from=0.35u
meas tran t_disarm when v(arm)=$&half fall=1 from=0.35u
meas tran t_restore when v(holdb)=$&half fall=1 from=6u
meas tran holdb_steady find v(holdb) at=5.9u
meas tran arm_steady find v(arm) at=5.9u
meas tran ready_steady find v(xhold.ready) at=5.9u
meas tran holdb_off find v(holdb) at=0.25u
meas tran arm_off find v(arm) at=0.25u
meas tran armb_off find v(armb) at=0.25u
meas tran own_vout avg i(vsout) from=5.5u to=5.9u
meas tran own_vdd avg i(vsdd) from=5.5u to=5.9u
meas tran off_vout avg i(vsout) from=0.1u to=0.25u
meas tran off_vdd avg i(vsdd) from=0.1u to=0.25u

* each time must follow its cause, or its figure keeps the impossible value
if t_release > 0.35u
  meas tran vout_release find v(vout) at=t_release
  meas tran vamp_release find v(vamp) at=t_release
  let holdon_release_v = vout_release - vdd_dc
  let trip_vamp_v = vamp_release - vdd_dc
  if t_disarm > t_release
    let arm_window_us = 1e6*(t_disarm - t_release)
  end
end
if t_restore > 6u
  let holdon_restore_ns = 1e9*(t_restore - 6u)
end
let holdon_steady_v = holdb_steady - vdd_dc
let arm_steady_v = arm_steady
let ready_high_v = ready_steady
let own_vout_ua = 1e6*own_vout
let own_vdd_ua = 1e6*own_vdd
let disabled_vout_na = 1e9*off_vout
let disabled_vdd_na = 1e9*off_vdd
echo "holdon_release_v = $&holdon_release_v"
echo "arm_window_us = $&arm_window_us"
echo "holdon_restore_ns = $&holdon_restore_ns"
echo "holdon_steady_v = $&holdon_steady_v"
echo "arm_steady_v = $&arm_steady_v"
echo "trip_vamp_v = $&trip_vamp_v"
echo "ready_high_v = $&ready_high_v"
echo "own_vout_ua = $&own_vout_ua"
echo "own_vdd_ua = $&own_vdd_ua"
echo "disabled_vout_na = $&disabled_vout_na"
echo "disabled_vdd_na = $&disabled_vdd_na"
echo "disabled_holdb_v = $&holdb_off"
echo "disabled_arm_v = $&arm_off"
echo "disabled_armb_v = $&armb_off"
.endc

.end
