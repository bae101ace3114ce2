# t_window_us: enable (1 us) to the period-averaged VOUT - VDD inside 2.2 to 2.8 V for good

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.txt]]
set averages [measure::period_average [measure::times $table] \
    [measure::column $table v(vout)-v(vdd)] 50e-9 1e-6 16e-6]
lassign [measure::unzip $averages] times values

set window [measure::settling_time $times $values 2.5 0.3 1e-6]
measure::report t_window_us [expr {$window * 1e6}]
