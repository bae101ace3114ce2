package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set passed 0
set failures {}

proc fail {name} {
    lappend ::failures $name
}

proc finish {} {
    puts "$::passed passed, [llength $::failures] failed"
    exit [expr {$::unlisted > 0}]
}

# known misses
set known {}
set misses_path [file join $here known_misses.txt]
if {[catch {open $misses_path r} channel]} {
    puts "cannot read the list of known misses: $channel"
    set unlisted 1
    fail known_misses.txt
    finish
}
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {
        lappend known $line
    }
}
close $channel

# each test file in its own interpreter
proc counts {file total passed skipped failed args} {
    set ::reported($file) 1
    incr ::passed $passed
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test files in $here"
    fail {no test files}
}

foreach file $files {
    set child [interp create]
    $child eval [list set ::argv {}]
    $child eval {package require tcltest}
    $child alias ::tcltest::ReportToParent counts $file
    $child alias fail fail

    # tcltest keeps no names of failed or skipped tests, so record them here
    $child eval {
        rename ::tcltest::test ::tcltest::TestCase
        proc ::tcltest::test {name args} {
            variable numTests
            set failed $numTests(Failed)
            set skipped $numTests(Skipped)
            uplevel 1 [list ::tcltest::TestCase $name {*}$args]
            if {$numTests(Failed) > $failed} {
                fail $name
            } elseif {$numTests(Skipped) > $skipped} {
                puts "==== $name was skipped"
                fail $name
            }
        }
    }

    if {[catch {$child eval [list source $file]} message]} {
        puts "[file tail $file] stopped: $message"
        fail [file tail $file]
    } elseif {![info exists reported($file)]} {
        puts "[file tail $file] reported no results (no cleanupTests at its end)"
        fail [file tail $file]
    }
    interp delete $child
}

set unlisted 0
foreach name $failures {
    if {$name in $known} {
        puts "known miss: $name"
    } else {
        incr unlisted
    }
}
foreach name $known {
    if {$name ni $failures} {
        puts "note: $name is listed as a known miss but did not fail"
    }
}
finish
