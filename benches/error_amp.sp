error_amp: polarity, low-frequency gain, offset, supply current and output range

.param vdd=3.3
.param vamp_above=1.0

* supplies
vdd vdd 0 {vdd}
vamp vamp 0 {vdd+vamp_above}

* enable falls at 5 us
ven ensrc 0 pulse({vdd} 0 5u 1n 1n 1 2)
ren ensrc en 1k

* INP ties to VDD in the rail, INN sees the divider at X (Rsense || Rref)
vinp inpsrc 0 {vdd}
rinp inpsrc inp 1k
vinn innbase 0 {vdd}
vdelta innsrc innbase -100m
rinn innsrc inn 167k

* INN 100 mV low holds OUT at its clamp through the transient

xamp vamp 0 inp inn out en error_amp

* next stage: pass_stage, whose GATE is the diode of the pass replica
vgndcp gndsrc 0 {vdd}
rgndcp gndsrc gndcp 1k
venb enb 0 0
xload vdd 0 gndcp out en enb pass_stage

.control
set num_threads=1
save v(out) v(inp) v(inn) v(xamp.n1) i(vamp)

* supply current, enabled and disabled
* The disabled current is read 7 us after EN falls, because BN only reaches VAMP through R1 after a few microseconds.
tran 10n 12u
meas tran iamp_on avg i(vamp) from=4u to=5u
meas tran out_high_v find v(out) at=5u
meas tran iamp_off avg i(vamp) from=11u to=12u
let off_ua = -1e6*iamp_off
let iamp_ua = -1e6*iamp_on
echo "off_ua = $&off_ua"
echo "iamp_ua = $&iamp_ua"
echo "out_high_v = $&out_high_v"

* transfer curve around balance, EN high
* OUT feeds a diode, so the voltage gain is read at the integrator node N1, over the
* input range that moves the pass current from 0.1 to 0.6 mA.
dc vdelta -30m 30m 10u
let vin = v(inn) - v(inp)
meas dc vin_upper find vin when v(out)=1.1
meas dc n1_upper find v(xamp.n1) when v(out)=1.1
meas dc vin_lower find vin when v(out)=0.95
meas dc n1_lower find v(xamp.n1) when v(out)=0.95
meas dc offset_v find vin when v(out)=1.02
meas dc out_low_v min v(out)
let slope = 0.15/(vin_lower - vin_upper)
let polarity = slope/abs(slope)
let gain_db = 20*log10(abs((n1_lower - n1_upper)/(vin_lower - vin_upper)))
let offset_mv = 1e3*offset_v
echo "polarity = $&polarity"
echo "gain_db = $&gain_db"
echo "offset_mv = $&offset_mv"
echo "out_low_v = $&out_low_v"
.endc

.end
