#!/usr/bin/env tclsh
# generates the datasheet curves doc/startup.png, doc/load_step.png, doc/supply_current.png
# and doc/restart.png from sign-off runs of the rail that it starts in build/plots

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tcl/measure.tcl

set config signoff/rail.toml
set out build/plots
set enable 0.2e-6
set bin 10e-9
set size_limit 100000
set netlist "schematics with the drawn blocks extracted"
set drawn {pump_core phase_gen cap_driver sense_pair}

# tools

proc require_tool {name hint} {
    if {[auto_execok $name] eq ""} {
        error "$name is missing: $hint"
    }
}

require_tool gnuplot "install the Debian package gnuplot-nox (apt-get install gnuplot-nox)"
require_tool signoff "the project's sign-off command must be on PATH"
if {[catch {exec gnuplot -e "set terminal pngcairo" 2>@1} message]} {
    error "gnuplot has no pngcairo terminal (the Debian package gnuplot-nox has it): $message"
}
foreach cell $drawn {
    foreach path [list build/layout/$cell.gds build/netlist/$cell.spice] {
        if {![file isfile $path]} {
            error "$path is missing: run make netlist layout first"
        }
    }
}

# runs

# Two sign-off commands run at a time, each one simulation on one ngspice thread.
proc simulate {runs} {
    global config out pending running failures
    set pending $runs
    set running 0
    set failures {}
    StartRuns
    while {$running > 0} {
        vwait running
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

proc StartRuns {} {
    global config out pending running
    while {$running < 2 && [llength $pending]} {
        set pending [lassign $pending name arguments]
        set command [list signoff sim $config {*}$arguments --samples 0 -j 1 --out $out/$name]
        puts "$name: [join $command]"
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list RunOutput $channel $name [open $out/$name.log w] [clock seconds]]
        incr running
    }
}

proc RunOutput {channel name log start} {
    global running failures
    while {[gets $channel line] >= 0} {
        puts $log $line
        puts "$name: $line"
    }
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$name failed, see build/plots/$name.log: $message"
    }
    puts "$name: done in [expr {[clock seconds] - $start}] s"
    incr running -1
    StartRuns
}

# the command as the captions name it
proc command_of {arguments} {
    global config
    return "signoff sim $config [join $arguments] --samples 0"
}

proc run_folder {pattern} {
    set folders [glob -nocomplain -types d $pattern]
    if {[llength $folders] != 1} {
        error "expected one run folder matching $pattern, found [llength $folders]"
    }
    set folder [lindex $folders 0]
    set cells [file join $folder cells.spice]
    if {![file isfile $cells]} {
        error "$cells is missing"
    }
    set channel [open $cells r]
    set text [read $channel]
    close $channel
    foreach cell $::drawn {
        if {![string match "*\n* $cell, extracted by Magic\n*" "\n$text"]} {
            error "$cells does not hold the extracted $cell"
        }
    }
    return $folder
}

# process, supply and temperature from the first line of the deck that signoff
# writes, such as "* run at ss, 2.7 V, -40 C, res high, cap high"
proc conditions {folder} {
    set channel [open [file join $folder run.sp] r]
    gets $channel line
    close $channel
    if {![regexp {^\* run at (\S+, \S+ V, \S+ C.*)$} $line -> conditions]} {
        error "$folder/run.sp does not begin with its corner: \"$line\""
    }
    return $conditions
}

proc printed {folder name} {
    set path [file join $folder run.log]
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "$path prints $name [expr {[llength $values] / 2}] times, expected once"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
        error "$path prints $name as \"$value\", not a number"
    }
    return $value
}

proc parameter {folder name} {
    set channel [open [file join $folder run.sp] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param $name=(\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "$folder/run.sp sets no numeric .param $name"
    }
    return $value
}

# waveforms

# Reads VOUT - VDD as written by wrdata and keeps the lowest and the highest
# sample of every bin in time order, so each ripple peak stays in the curve.
proc envelope {path stop shift target} {
    global bin
    set table [measure::read_table $path {v(vout)-v(vdd)}]
    set times [measure::times $table]
    set values [measure::column $table v(vout)-v(vdd)]
    if {[llength $times] < 1000} {
        error "$path holds [llength $times] samples, too few for a transient run"
    }
    if {[lindex $times end] < $stop - 1e-9} {
        error "$path ends at [lindex $times end] s, before the end of the run at $stop s"
    }

    set channel [open $target w]
    set current {}
    foreach time $times value $values {
        set index [expr {int(floor($time / $bin))}]
        if {$index ne $current} {
            if {$current ne ""} {
                WriteBin $channel $low $high $shift
            }
            set current $index
            set low [list $time $value]
            set high [list $time $value]
        } elseif {$value < [lindex $low 1]} {
            set low [list $time $value]
        } elseif {$value > [lindex $high 1]} {
            set high [list $time $value]
        }
    }
    WriteBin $channel $low $high $shift
    close $channel
}

proc WriteBin {channel low high shift} {
    set points [lsort -real -index 0 -unique [list $low $high]]
    foreach point $points {
        lassign $point time value
        puts $channel "[format %.6f [expr {($time - $shift) * 1e6}]] $value"
    }
}

# plots

proc gnuplot {png script} {
    global size_limit
    file delete $png
    set setup [join [list \
        "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced" \
        "set output '$png'" \
        "set grid lc rgb 'gray85'" \
        "set key box opaque" \
        "set bmargin 6" \
        {}] \n]
    # gnuplot warns on stderr about empty or unreadable data, so any message fails
    if {[catch {exec gnuplot << "$setup$script\nset output\n"} message]} {
        error "gnuplot failed on $png: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    if {[file size $png] > $size_limit} {
        error "$png is [file size $png] bytes, more than $size_limit"
    }
    puts "$png: [file size $png] bytes"
}

# the generator and the run's command under the plot, wrapped between options to the width of the picture
proc caption {run} {
    set words {}
    foreach word [split $run] {
        if {[llength $words] && [string match -* [lindex $words end]] && ![string match -* $word]} {
            lset words end "[lindex $words end] $word"
        } else {
            lappend words $word
        }
    }
    set lines {}
    set line "Made by doc/plots.tcl from the run"
    foreach word $words {
        if {[string length "$line $word"] > 100} {
            lappend lines $line
            set line "    $word"
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return "set label 1 \"[join $lines {\n}]\" at screen 0.02, screen 0.065 left font ',8'"
}

file mkdir $out
file delete -force $out/curves
file mkdir $out/curves

# The cold-start row asks for 3.6 V at whichever corner --corner names, so each
# start-up run gives its corner's own supply to keep to one run per load.
set supplies {tt 3.3 ss_cold 2.7 ff_hot 3.6}
set loads 0,10e-6,20e-6,30e-6,40e-6,50e-6
set runs [list supply [list startup --corner tt --at vdd=3.3 --at iload=$loads]]
dict for {corner vdd} $supplies {
    lappend runs startup_$corner [list startup --corner $corner --at vdd=$vdd --at iload=50e-6]
}
lappend runs typical {load_step restart --corner tt}
simulate $runs

# start-up at each corner
set curves {}
set colours {tt "#1f4e9a" ss_cold "#2a9d3a" ff_hot "#c0392b"}
dict for {corner colour} $colours {
    set folder [run_folder $out/startup_$corner/spec/startup/${corner}_*]
    if {[parameter $folder iload] != 50e-6} {
        error "$folder is not a run at 50 uA"
    }
    set data $out/curves/startup_$corner.dat
    envelope $folder/startup.txt 15.2e-6 $enable $data
    lappend curves "'$data' using 1:2 with lines lw 1.2 lc rgb '$colour' title '$corner ([conditions $folder])'"
}
set run [command_of {startup --corner CORNER --at vdd=VDD --at iload=50e-6}]
gnuplot doc/startup.png [join [list \
    "set title \"Start-up at 50 uA load, VOUT - VDD from enable\\n($netlist)\"" \
    "set xlabel 'time from enable (us)'" \
    "set ylabel 'VOUT - VDD (V)'" \
    "set xrange \[0:15\]" \
    "set offsets 0, 0, graph 0.05, graph 0.05" \
    "set key right center" \
    [caption "$run, one run for each corner in the key"] \
    "plot [join $curves {, }], 2.8 with lines dt 2 lw 1.2 lc rgb 'gray30' title '2.2 to 2.8 V window', 2.2 with lines dt 2 lw 1.2 lc rgb 'gray30' notitle"] \n]

# supply current against load
set points {}
foreach folder [glob -nocomplain -types d $out/supply/spec/startup/tt_*] {
    run_folder $folder
    lappend points [list [expr {[parameter $folder iload] * 1e6}] [printed $folder idd_ua]]
}
set points [lsort -real -index 0 $points]
set found [lmap point $points {format %g [lindex $point 0]}]
if {$found ne {0 10 20 30 40 50}} {
    error "the runs in $out/supply are at loads of {$found} uA, not 0 to 50 uA in steps of 10 uA"
}
set data $out/curves/supply_current.dat
set channel [open $data w]
foreach point $points {
    lassign $point load current
    puts $channel [format "%g %.1f" $load $current]
    puts [format "idd_ua at %g uA: %.1f" $load $current]
}
close $channel
set run [command_of [list startup --corner tt --at vdd=3.3 --at iload=$loads]]
gnuplot doc/supply_current.png [join [list \
    "set title \"Supply current against load at tt ([conditions $folder]), mean VDD current over the last 1 us\\n($netlist)\"" \
    "set xlabel 'load current (uA)'" \
    "set ylabel 'supply current (uA)'" \
    "set xrange \[-2:52\]" \
    "set yrange \[0:*\]" \
    "set offsets 0, 0, graph 0.1, 0" \
    "set key off" \
    [caption $run] \
    "plot '$data' using 1:2 with linespoints pt 7 ps 1 lw 1.2 lc rgb '#1f4e9a' notitle, '' using 1:2:(sprintf('%.0f', \$2)) with labels offset 0,1 notitle"] \n]

# load step and restart at tt
set run [command_of {load_step restart --corner tt}]

set folder [run_folder $out/typical/spec/load_step/tt*]
set data $out/curves/load_step.dat
envelope $folder/load_step.txt 18e-6 0 $data
gnuplot doc/load_step.png [join [list \
    "set title \"Load step 5 to 50 to 5 uA with 100 ns edges, VOUT - VDD at tt ([conditions $folder])\\n($netlist)\"" \
    "set xlabel 'time from the start of the run (us), enable at 0.2 us'" \
    "set ylabel 'VOUT - VDD (V)'" \
    "set xrange \[5:18\]" \
    "set offsets 0, 0, graph 0.15, graph 0.1" \
    "set key right bottom" \
    "set arrow 1 from 6, graph 0 to 6, graph 1 nohead dt 3 lc rgb 'gray40'" \
    "set arrow 2 from 12, graph 0 to 12, graph 1 nohead dt 3 lc rgb 'gray40'" \
    "set label 2 '5 uA' at 5.5, graph 0.93 center" \
    "set label 3 '50 uA' at 9, graph 0.93 center" \
    "set label 4 '5 uA' at 15, graph 0.93 center" \
    [caption $run] \
    "plot '$data' using 1:2 with lines lw 1 lc rgb '#1f4e9a' title 'VOUT - VDD'"] \n]

set folder [run_folder $out/typical/spec/restart/tt_iload_5e-05*]
set data $out/curves/restart.dat
envelope $folder/restart.txt 15e-6 0 $data
gnuplot doc/restart.png [join [list \
    "set title \"Restart at 50 uA, VOUT pulled to VDD through 1 kOhm from 4 to 5 us, at tt ([conditions $folder])\\n($netlist)\"" \
    "set xlabel 'time from the start of the run (us), enable at 0.2 us'" \
    "set ylabel 'VOUT - VDD (V)'" \
    "set xrange \[0:15\]" \
    "set offsets 0, 0, graph 0.05, graph 0.05" \
    "set key right center" \
    "set object 1 rect from 4, graph 0 to 5, graph 1 fc rgb 'gray90' fs solid noborder behind" \
    "set label 2 'pulled' at 4.5, graph 0.5 center rotate by 90" \
    [caption $run] \
    "plot '$data' using 1:2 with lines lw 1.2 lc rgb '#1f4e9a' title 'VOUT - VDD', 2.8 with lines dt 2 lw 1.2 lc rgb 'gray30' title '2.2 to 2.8 V window', 2.2 with lines dt 2 lw 1.2 lc rgb 'gray30' notitle"] \n]
