# duty-cycled enable through the model, with the parameters of a model bench run
# usage: tclsh model/duty.tcl PARAMETERS_FILE WORK_FOLDER

source [file join [file dirname [info script]] run.tcl]

if {[llength $argv] != 2} {
    error "usage: tclsh model/duty.tcl PARAMETERS_FILE WORK_FOLDER"
}
lassign $argv path work
set channel [open $path]
set parameters {}
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq ""} continue
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
        error "garbled parameter line in $path: \"$line\""
    }
    dict set parameters {*}$line
}
close $channel

set output [model::run duty_tb $parameters $work]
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
