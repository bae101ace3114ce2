* idle: zero-load supply current against the same core at full amplitude

.include ../spice/rail.spice
.param iload=0

* rail at zero load
vdd vdd 0 {vdd}
vrefn refn 0 {vdd-1.25}
vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 PWL(0 0 0.2u 0 0.201u {vdd})
ren en_src en 1k
xrail vdd 0 en clk refn vout rail
cload vout 0 20p

* reference: phase_gen, drivers and core with GNDCP grounded, output held at VDD + 2.5 V
vddf vddf 0 {vdd}
rclkf clk_src clkf 1k
renf en_src enf 1k
xphasef vddf 0 clkf enf enbf pu1a pd1a pu1b pd1b pu2a pd2a pu2b pd2b phase_gen
xdrv1a vddf 0 0 pu1a pd1a p1a cap_driver
xdrv2a vddf 0 0 pu2a pd2a p2a cap_driver
xdrv1b vddf 0 0 pu1b pd1b p1b cap_driver
xdrv2b vddf 0 0 pu2b pd2b p2b cap_driver
xcoref vddf voutf 0 p1a p2a p1b p2b n1a n1b pump_core
xwellsf vddf 0 n1a n1b pump_wells
xtankf voutf vddf tank_cap
voutf voutf 0 {vdd+2.5}

* steps of at most 2 ns between clock edges; the edges set their own, shorter steps
.tran 0.5n 6u 0 2n
.meas tran idd_avg avg i(vdd) from=5u to=6u
.meas tran iddf_avg avg i(vddf) from=5u to=6u
.meas tran idd_zero_ua param='-idd_avg*1e6'
.meas tran idd_full_ua param='-iddf_avg*1e6'
.meas tran current_ratio param='idd_avg/iddf_avg'

.end
