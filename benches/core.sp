* core: current that the drawn pump core delivers at full amplitude into VOUT held at VDD + 2.8 V

* the stimulus is simulated from its schematics. It is not listed in signoff/core.toml,
* where every cell of a bench must have a layout.
.include ../build/netlist/phase_gen.spice
.include ../build/netlist/cap_driver.spice
.include ../build/netlist/pump_wells.spice

vdd vdd 0 {vdd}
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 1k

* phase generator and drivers at full amplitude, GNDCP on VSS
xphase vdd 0 clk en enb pu1a pd1a pu1b pd1b pu2a pd2a pu2b pd2b phase_gen
xdrv1a vdd 0 0 pu1a pd1a p1a cap_driver
xdrv2a vdd 0 0 pu2a pd2a p2a cap_driver
xdrv1b vdd 0 0 pu1b pd1b p1b cap_driver
xdrv2b vdd 0 0 pu2b pd2b p2b cap_driver

* core with its well diodes, output held by the bench
xcore vdd vout 0 p1a p2a p1b p2b n1a n1b pump_core
xwells vdd 0 n1a n1b pump_wells
vout vout 0 {vdd+2.8}

* with VOUT held the pump nodes settle within 0.25 us at every corner, so ten
* periods from 0.7 us are averaged
.control
set num_threads=1
save vout#branch
tran 0.2n 1.2u
meas tran iout avg i(vout) from=0.7u to=1.2u
let iout_ua = iout*1e6
echo "iout_ua = $&iout_ua"
.endc

.end
