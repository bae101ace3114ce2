* model: the pass stage's Miller branch, the gate fed by a current that reverses

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vholdb holdb 0 {vdd}
xpass vdd 0 gndcp amp gate en enb holdb pass_stage

* the pump's input through its incremental 1 kOhm, about 400 uA at an amplitude of 1.7 V
vpump pumpsrc 0 {vdd-1.3}
rpump pumpsrc gndcp 1k

* 3 uA into the gate through the amplifier's output, then 3 uA out of it from 0.5 us
igate 0 amp PWL(0 3u 0.5u 3u 0.501u -3u 1u -3u)
.ic v(gate)=1.1 v(gndcp)={vdd-1.5}

.tran 0.5n 1u
.control
set wr_singlescale
set wr_vecnames
run
wrdata miller.txt v(vdd)-v(gndcp)
.endc

.end
