* model: the armed ceiling alone, its sink on GATE against the amplitude

vdd vdd 0 {vdd}
vrefn vdd refn 1.25
varm arm 0 {vdd}
varmb armb 0 0
vamplitude vdd gndcp 1.7
vgate gate 0 1.0
xceil vdd 0 gndcp refn gate arm armb ceiling

.control
dc vamplitude 1.2 2.4 2m
let sink = -i(vgate)
meas dc at_low when sink=1e-6
meas dc at_high when sink=4e-6
let low_v = at_low
let high_v = at_high
print low_v high_v
.endc

.end
