error_amp with the pass stage as its second stage: polarity, gain, offset, LOWB trip and supply current

.param vdd=3.3
.param vamp_above=0.9

* supplies
vdd vdd 0 {vdd}
vamp vamp 0 {vdd+vamp_above}

* enable falls at 5 us
ven ensrc 0 pulse({vdd} 0 5u 1n 1n 1 2)
ren ensrc en 1k
venb enbsrc 0 pulse(0 {vdd} 5u 1n 1n 1 2)
renb enbsrc enb 1k

* INP ties to VDD in the rail, INN sees the divider at X (Rsense || Rref)
vinp inpsrc 0 {vdd}
rinp inpsrc inp 1k
vinn innbase 0 {vdd}
vdelta innsrc innbase 0
rinn innsrc inn 167k

xamp vamp 0 inp inn amp en lowb error_amp

* second stage as in regulation: hold-on off, ceiling disarmed.
* The pump's input is 1 kOhm, its incremental input resistance at a fixed output,
* to a level that draws about 100 uA at GNDCP = VDD - 1.6 V.
vhigh holdb 0 {vdd}
vlow arm 0 0
varmb armb 0 {vdd}
vrefn vdd refn 1.25
xpass vdd 0 gndcp amp gate en enb holdb pass_stage
xceil vdd 0 gndcp refn gate arm armb ceiling
vpump pumpsrc 0 {vdd-1.5}
rpump pumpsrc gndcp 1k

.control
set num_threads=1
save v(vdd) v(vamp) v(gate) v(gndcp) v(inp) v(inn) v(lowb) i(vamp)

* transfer around balance, enabled (the sources' values at time zero): gain to GNDCP
* over +/- 50 mV of GNDCP, offset at GNDCP = VDD - 1.6 V
dc vdelta -5m 5m 20u
let vin = v(inp) - v(inn)
let level = v(vdd)[0] - 1.6
let upper = level + 0.05
let lower = level - 0.05
let offset_v = -1
let vin_upper = -1
let vin_lower = -1
meas dc offset_v find vin when v(gndcp)=$&level
meas dc vin_upper find vin when v(gndcp)=$&upper
meas dc vin_lower find vin when v(gndcp)=$&lower
let gain = 0.1/(vin_lower - vin_upper)
let polarity = gain/abs(gain)
let gain_db = 20*log10(abs(gain))
let offset_mv = 1e3*offset_v
echo "polarity = $&polarity"
echo "gain_db = $&gain_db"
echo "offset_mv = $&offset_mv"

* INN below INP (X below VDD) until LOWB falls through half of VAMP
dc vdelta 0 -0.4 -1m
let low_half = 0.5*v(vamp)[0]
let xlow = v(inn) - v(inp)
let low_trip_v = 1
meas dc low_trip_v find xlow when v(lowb)=$&low_half fall=1
let low_trip_mv = 1e3*low_trip_v
echo "low_trip_mv = $&low_trip_mv"

* supply current, enabled and disabled
tran 10n 12u
meas tran iamp_on avg i(vamp) from=4u to=5u
meas tran iamp_off avg i(vamp) from=11u to=12u
let iamp_ua = -1e6*iamp_on
let off_ua = -1e6*iamp_off
echo "iamp_ua = $&iamp_ua"
echo "off_ua = $&off_ua"

.endc

.end
