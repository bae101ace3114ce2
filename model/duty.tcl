# duty-cycled enable through the model, with the parameters of a model bench run
# usage: tclsh model/duty.tcl PARAMETERS_FILE WORK_FOLDER

lassign $argv parameters work
set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] != 2} {
    error "usage: tclsh model/duty.tcl PARAMETERS_FILE WORK_FOLDER"
}
set channel [open $parameters]
set options {}
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq ""} continue
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
        error "garbled parameter line in $parameters: \"$line\""
    }
    lappend options -P duty_tb.[lindex $line 0]=[format %.6e [lindex $line 1]]
}
close $channel
if {![llength $options]} {
    error "no parameters in $parameters"
}

file mkdir $work
set binary [file join $work duty_tb.vvp]
exec iverilog -g2012 -o $binary {*}$options [file join $root model rail.sv] [file join $root model duty_tb.sv]
set output [exec vvp -n $binary]
set found 0
foreach line [split $output \n] {
    if {[regexp {^(duty_[a-z_]+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
        puts "$name = $value"
        incr found
    }
}
if {$found != 3} {
    error "the duty-cycle run printed $found of its 3 figures:\n$output"
}
