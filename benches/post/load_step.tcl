# settling time and band crossings of the period-averaged VOUT - VDD after each load step

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

lassign [measure::averaged_column [file join $env(SIGNOFF_DIR) load_step.txt] v(vout)-v(vdd) 50e-9 0 18e-6] \
    times values

# heavy: 5 to 50 uA at 6 us; light: back to 5 uA at 12 us; final values over the last 0.5 us of each level
set heavy [measure::mean_between $times $values 11.5e-6 12e-6]
set light [measure::mean_between $times $values 17.5e-6 18e-6]
set before [lsearch -bisect -real $times 12e-6]
set heavy_times [lrange $times 0 $before]
set heavy_values [lrange $values 0 $before]

measure::report settle_heavy_us [expr {1e6 * [measure::settling_time $heavy_times $heavy_values $heavy 0.03 6e-6]}]
measure::report crossings_heavy [measure::band_crossings $heavy_times $heavy_values $heavy 0.03 6e-6]
measure::report settle_light_us [expr {1e6 * [measure::settling_time $times $values $light 0.03 12e-6]}]
measure::report crossings_light [measure::band_crossings $times $values $light 0.03 12e-6]
