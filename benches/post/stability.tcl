# overshoot of the period-averaged VOUT - VDD after REFN steps by 2 % at 4 us

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) stability.txt]]
set averages [measure::period_average [measure::times $table] \
    [measure::column $table v(vout)-v(vdd)] 50e-9 0 10e-6]
lassign [measure::unzip $averages] times values

proc mean {times values from to} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no period averages between $from and $to"
    }
    return [expr {$sum / $count}]
}

set initial [mean $times $values 3.5e-6 4e-6]
set final [mean $times $values 9.5e-6 10e-6]
measure::report overshoot_pct [measure::overshoot_pct $times $values $initial $final 4e-6]
