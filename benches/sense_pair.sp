sense_pair drawn and extracted: VOUT - VDD at which the enabled divider puts X at VDD, the error amplifier's input on X

.param vdd=3.3
.param vamp_above=0.9

* supplies; REFN held 1.25 V below VDD by its own source
vdd vdd 0 {vdd}
vrefn vdd refn 1.25

* VOUT above VDD by the swept source, through 1 kOhm
vsweep voutsrc vdd 2.5
rout voutsrc vout 1k

* divider enabled: ENB low through 1 kOhm
venb enbsrc 0 0
renb enbsrc enb 1k
xdut vout x refn vdd 0 enb sense_pair

* X loaded as in the rail: the error amplifier's INN, INP on VDD, fed from VAMP,
* enabled through 1 kOhm, GATE loaded by a small capacitor. The amplifier is a load,
* not the block under test, so the deck takes its schematic netlist itself.
.include ../build/netlist/error_amp.spice
vamp vamp 0 {vdd+vamp_above}
ven ensrc 0 {vdd}
ren ensrc en 1k
xamp vamp 0 vdd x gate en lowb error_amp
cgate gate 0 0.2p

.control
set num_threads=1
save v(vdd) v(vout) v(x)

* VOUT - VDD from 2 to 3 V in 5 mV steps: X follows VOUT in a straight line, so the
* interpolated crossing is the same as with 1 mV steps, in a fifth of the time (the
* amplifier's saturated output needs gmin stepping at most points)
dc vsweep 2.0 3.0 5m
let vout_above = v(vout) - v(vdd)
let x_above = v(x) - v(vdd)
let x_low = vecmin(x_above)
let x_high = vecmax(x_above)

* the set point only where X crosses VDD inside the sweep; a failed meas keeps
* the old value, so nothing is printed unless the crossing is there
if x_low < 0 & x_high > 0
  let crossing_v = -1
  meas dc crossing_v find vout_above when x_above=0 cross=1
  if crossing_v > 0
    let set_point_v = crossing_v
    echo "set_point_v = $&set_point_v"
  else
    echo "sense_pair: X crosses VDD in the sweep, but the crossing was not measured; no figure"
  end
else
  echo "sense_pair: X stays between $&x_low and $&x_high V from VDD over VOUT - VDD of 2 to 3 V, no crossing; no figure"
end
.endc

.end
