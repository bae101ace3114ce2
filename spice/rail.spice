* rail: supply-referenced boost rail, VOUT = VDD + 2.5 V

.subckt rail VDD VSS EN CLK REFN VOUT

* enable, held off after a supply dip
xok VDD VSS EN ENI supply_ok

* clock phases and drivers
xphase VDD VSS CLK ENI ENB PU1A PD1A PU1B PD1B PU2A PD2A PU2B PD2B phase_gen
xdrv1a VDD VSS GNDCP PU1A PD1A P1A cap_driver
xdrv2a VDD VSS GNDCP PU2A PD2A P2A cap_driver
xdrv1b VDD VSS GNDCP PU1B PD1B P1B cap_driver
xdrv2b VDD VSS GNDCP PU2B PD2B P2B cap_driver

* pump
xcore VDD VOUT VSS P1A P2A P1B P2B N1A N1B pump_core
xwells VDD VSS N1A N1B pump_wells
xdwells VDD VSS driver_wells
xtank VOUT VDD tank_cap

* regulation
xsense VOUT X REFN VDD VSS ENB sense_pair
xprereg VOUT VDD VSS ENI VAMP prereg
xhold VOUT VAMP VDD VSS ENI LOWB HOLDB ARM ARMB hold_on
xamp VAMP VSS VDD X AMP ENI LOWB error_amp
xpass VDD VSS GNDCP AMP GATE ENI ENB HOLDB pass_stage
xceil VDD VSS GNDCP REFN GATE ARM ARMB ceiling

* wiring between blocks, estimated from the floor plan
cw_p1a P1A VSS 30f
cw_p2a P2A VSS 30f
cw_p1b P1B VSS 30f
cw_p2b P2B VSS 30f
cw_gndcp GNDCP VSS 100f
cw_amp AMP VSS 10f
cw_gate GATE VSS 20f
cw_x X VSS 20f
cw_vamp VAMP VSS 20f
cw_vout VOUT VSS 50f
cw_lowb LOWB VSS 10f
cw_arm ARM VSS 10f
cw_armb ARMB VSS 10f
cw_eni ENI VSS 20f

.ends rail
