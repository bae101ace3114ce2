ceiling: amplitudes at which the sink on GATE takes the amplifier's and the hold-on's current, its
* largest sink, and the sink while disarmed
.param vdd=3.3

* supplies and the reference, REFN through its own source
vdd vdd 0 {vdd}
vrefn vdd refn 1.25

* ARM and ARMB from logic through 1 kOhm, armed at first
varm armsrc 0 {vdd}
rarm armsrc arm 1k
varmb armbsrc 0 0
rarmb armbsrc armb 1k

* amplitude VDD - GNDCP set through 100 Ohm; GATE held at a pass-device VGS through 1 kOhm
vamp vdd gndsrc 2
rgnd gndsrc gndcp 100
vgate gatesrc 0 1
rgate gatesrc gate 1k
cgate gate 0 5p

xceil vdd 0 gndcp refn gate arm armb ceiling

.control
set num_threads=1
save v(vdd) v(gndcp) v(gate) i(vgate) i(vdd)

* sink against amplitude, armed
dc vamp 1.5 2.5 2m
let amplitude = v(vdd) - v(gndcp)
let sink = -i(vgate)
let level_v = -1
let hold_v = -1
meas dc level_v find amplitude when sink=4e-6
meas dc hold_v find amplitude when sink=15e-6
meas dc sink_a find sink when amplitude=2.4
let sink_ua = 1e6*sink_a
echo "level_v = $&level_v"
echo "hold_v = $&hold_v"
echo "sink_ua = $&sink_ua"

* sink and supply current at an amplitude of 2.5 V, disarmed
let vdd_level = v(vdd)[0]
alter varm dc = 0
alter varmb dc = $&vdd_level
alter vamp dc = 2.5
op
let idle_ua = -1e6*i(vgate)
let off_vdd_ua = -1e6*i(vdd)
echo "idle_ua = $&idle_ua"
echo "off_vdd_ua = $&off_vdd_ua"
.endc

.end
