# largest gate-oxide and MIM voltage of every device through enable, disable and re-enable

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set texts [list \
    [measure::read_netlist [file join $env(SIGNOFF_DIR) cells.spice]] \
    [measure::read_netlist [file join $root spice rail.spice]]]
set devices [measure::flatten_devices $texts "xrail vdd 0 en clk refn vout rail"]

set path [file join $env(SIGNOFF_DIR) stress.txt]
set table [measure::read_table $path [measure::device_columns $devices [measure::read_header $path]]]

set gate [measure::largest_gate_voltage $devices $table]
set plate [measure::largest_cap_voltage $devices $table]
puts "worst gate: [dict get $gate device] [dict get $gate terminals] at [dict get $gate time] s"
puts "worst MIM: [dict get $plate device] at [dict get $plate time] s"
measure::report max_gate_v [dict get $gate value]
measure::report max_mim_v [dict get $plate value]
