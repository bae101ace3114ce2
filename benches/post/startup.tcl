# t_window_us: enable (0.2 us) to the period-averaged VOUT - VDD inside 2.2 to 2.8 V for good

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

lassign [measure::averaged_column [file join $env(SIGNOFF_DIR) startup.txt] v(vout)-v(vdd) 50e-9 0.2e-6 15.2e-6] \
    times values

# A rail still outside the window at the end is given the whole window, 15 us, a lower bound
# that no row on this figure can pass.
if {[catch {measure::settling_time $times $values 2.5 0.3 0.2e-6} window]} {
    if {![string match "never settles*" $window]} {
        error $window
    }
    puts "never settles: [lindex $values end] V at the end"
    set window 15e-6
}
measure::report t_window_us [expr {$window * 1e6}]
