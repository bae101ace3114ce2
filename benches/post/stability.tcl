# overshoot of the period-averaged VOUT - VDD after REFN steps by 2 % at 6 us

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

lassign [measure::averaged_column [file join $env(SIGNOFF_DIR) stability.txt] v(vout)-v(vdd) 50e-9 0 10e-6] \
    times values

set initial [measure::mean_between $times $values 5.5e-6 6e-6]
set final [measure::mean_between $times $values 9.5e-6 10e-6]
measure::report overshoot_pct [measure::overshoot_pct $times $values $initial $final 6e-6]
