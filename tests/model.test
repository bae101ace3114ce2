package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join [::tcltest::temporaryDirectory] model-test-[pid]]
file mkdir $scratch

# the model testbench on a model file; returns its last line
proc run_testbench {model} {
    set binary [file join $::scratch rail_tb.vvp]
    exec iverilog -g2012 -o $binary $model [file join $::root model rail_tb.sv]
    set output [exec vvp -n $binary]
    return [lindex [split [string trim $output] \n] end-1]
}

# a copy of the model with one deliberate test bug planted by text substitution
proc broken_copy {name from to} {
    set channel [open [file join $::root model rail.sv]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "the model no longer holds \"$from\""
    }
    set path [file join $::scratch $name.sv]
    set channel [open $path w]
    puts $channel "// deliberate test bug: $name"
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test model-1.1 {the model passes its own testbench} -body {
    run_testbench [file join $root model rail.sv]
} -result {PASS model testbench}

test model-2.1 {a loop of the wrong sign fails} -body {
    run_testbench [broken_copy loop_sign {clip(KI * error, -SLEW, SLEW)} {clip(-KI * error, -SLEW, SLEW)}]
} -match glob -result {FAIL model testbench*}

test model-2.2 {an output that turns to NaN fails} -body {
    run_testbench [broken_copy nan_output {* STEP / CTOT;} {* STEP / (CTOT - CTOT);}]
} -match glob -result {FAIL*}

test model-2.3 {a pump that ignores the clock amplitude fails} -body {
    run_testbench [broken_copy fixed_amplitude {2.0 * COUPLING * vclk - VD - vout} {2.0 * COUPLING * VCLK_CEILING - VD - vout}]
} -match glob -result {FAIL model testbench*}

test model-2.4 {a missing model file fails} -body {
    run_testbench [file join $scratch no_such_model.sv]
} -returnCodes error -match glob -result {*}

file delete -force $scratch
cleanupTests
