package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]

# helpers

set scratch [file tempfile scratch_path]
close $scratch
file delete $scratch_path
file mkdir $scratch_path

proc scratch_file {name text} {
    set path [file join $::scratch_path $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a table as ngspice writes it with wr_singlescale and wr_vecnames
proc table_text {names rows} {
    set text ""
    foreach name $names {
        append text [format " %-15s" $name]
    }
    append text \n
    foreach row $rows {
        foreach value $row {
            append text [format " % .8e " $value]
        }
        append text \n
    }
    return $text
}

# uneven steps from start to stop, the same on every run
proc uneven_times {start stop count} {
    set weights {}
    set total 0.0
    for {set k 0} {$k < $count} {incr k} {
        set weight [expr {1.0 + 0.6 * sin(1.7 * $k)}]
        lappend weights $weight
        set total [expr {$total + $weight}]
    }
    set times [list $start]
    set time $start
    foreach weight [lrange $weights 0 end-1] {
        set time [expr {$time + ($stop - $start) * $weight / $total}]
        lappend times $time
    }
    lappend times $stop
    return $times
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# pairs of time and value against the expected ones
proc all_near {pairs expected tolerance} {
    foreach pair $pairs want $expected {
        lassign $pair time value
        lassign $want goal_time goal_value
        if {![near $time $goal_time 1e-18] || ![near $value $goal_value $tolerance]} {
            return "$pair differs from $want"
        }
    }
    return ok
}

proc mos {name drain gate source bulk} {
    dict create name $name kind mos model sky130_fd_pr__nfet_g5v0d10v5 \
        nodes [dict create d $drain g $gate s $source b $bulk]
}

proc mim {name top bottom} {
    dict create name $name kind mim model sky130_fd_pr__cap_mim_m3_1 \
        nodes [dict create c0 $top c1 $bottom]
}

proc pick {result} {
    list [dict get $result device] [dict get $result terminals] \
        [format %.4g [dict get $result value]] [format %.4g [dict get $result time]]
}

# reading tables

test read-1.1 {columns come back by name and in order} -body {
    set path [scratch_file plain.txt [table_text {time v(vout) vdd} {
        {0 5.8 3.3} {1e-9 5.75 3.3} {2.5e-9 5.7 3.29}
    }]]
    set table [measure::read_table $path]
    list [dict keys $table] [lmap value [measure::column $table v(vout)] {format %.3g $value}] \
        [format %.3g [lindex [measure::times $table] end]]
} -result {{time v(vout) vdd} {5.8 5.75 5.7} 2.5e-09}

test read-1.2 {ngspice-45 output of wrdata allv reads whole} -body {
    set table [measure::read_table [file join $here cases wrdata_allv.txt]]
    list [llength [dict keys $table]] [lindex [dict keys $table] 0] \
        [llength [measure::times $table]] [format %.8g [lindex [measure::column $table vout] 0]] \
        [dict exists $table m.xrail.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5#body]
} -result {14 time 3 1.0481907 1}

test read-1.3 {a chosen set of columns keeps the time} -body {
    set table [measure::read_table [file join $here cases wrdata_allv.txt] {xrail.n1 vout}]
    dict keys $table
} -result {time xrail.n1 vout}

test read-1.4 {header alone} -body {
    measure::read_header [file join $here cases wrdata_allv.txt]
} -match glob -result {time in in0 m.xrail.xb.xm1.* xrail.xcore.mid}

test read-2.1 {a missing file fails} -body {
    measure::read_table [file join $scratch_path absent.txt]
} -returnCodes error -match glob -result {*does not exist}

test read-2.2 {an empty file fails} -body {
    measure::read_table [scratch_file empty.txt "\n  \n"]
} -returnCodes error -match glob -result {*is empty}

test read-2.3 {a header without data fails} -body {
    measure::read_table [scratch_file header.txt " time v(vout)\n"]
} -returnCodes error -match glob -result {*header but no data}

test read-2.4 {a short row fails} -body {
    measure::read_table [scratch_file short.txt " time vout\n 0 1\n 1e-9\n"]
} -returnCodes error -match glob -result {*:3: the row holds 1 of the 2 columns}

test read-2.5 {a garbled number fails} -body {
    measure::read_table [scratch_file garbled.txt " time vout\n 0 1\n 1e-9 3.3x\n"]
} -returnCodes error -match glob -result {*:3: not a row of numbers*}

test read-2.6 {nan from ngspice fails} -body {
    measure::read_table [scratch_file nan.txt " time vout\n 0 1\n 1e-9 nan\n"]
} -returnCodes error -match glob -result {*:3: not a row of numbers*}

test read-2.7 {a table without wr_vecnames fails} -body {
    measure::read_table [scratch_file bare.txt " 0 1\n 1e-9 2\n"]
} -returnCodes error -match glob -result {*no header line*}

test read-2.8 {the repeated time column of wrdata all fails} -body {
    measure::read_table [scratch_file twice.txt " time vout time\n 0 1 0\n"]
} -returnCodes error -match glob -result {*names the column time twice}

test read-2.9 {time running backwards fails} -body {
    measure::read_table [scratch_file back.txt " time vout\n 1e-9 1\n 0 2\n"]
} -returnCodes error -match glob -result {*:3: time 0 runs backwards}

test read-2.10 {a chosen column that is missing fails} -body {
    measure::read_table [file join $here cases wrdata_allv.txt] {xrail.xcore.n9}
} -returnCodes error -match glob -result {*has no column xrail.xcore.n9}

test read-2.11 {a missing column fails} -body {
    measure::column [dict create time {0 1} vout {1 2}] vdd
} -returnCodes error -result {no column vdd in the waveform table}

# period averages

test average-1.1 {a sine on uneven steps averages to its offset} -body {
    set period 50e-9
    set times [uneven_times 0 1e-6 4000]
    set values [lmap t $times {expr {2.5 + 0.4 * sin(2 * acos(-1) * $t / $period + 0.3)}}]
    set averages [measure::period_average $times $values $period 13e-9 0.99e-6]
    set expected {}
    for {set k 0} {$k < 19} {incr k} {
        lappend expected [list [expr {13e-9 + ($k + 0.5) * $period}] 2.5]
    }
    list [llength $averages] [all_near $averages $expected 1e-3]
} -result {19 ok}

test average-1.2 {a ramp averages to its midpoint between coarse samples} -body {
    set times [uneven_times 0 1e-6 37]
    set values [lmap t $times {expr {1.0 + 2e6 * $t}}]
    set averages [measure::period_average $times $values 70e-9 0.05e-6 0.95e-6]
    set expected {}
    for {set k 0} {$k < 12} {incr k} {
        set middle [expr {0.05e-6 + ($k + 0.5) * 70e-9}]
        lappend expected [list $middle [expr {1.0 + 2e6 * $middle}]]
    }
    list [llength $averages] [all_near $averages $expected 1e-12]
} -result {12 ok}

test average-1.3 {boundaries inside segments are interpolated} -body {
    set averages [measure::period_average {0 1 3 4} {0 2 2 1} 1.5 0.5 3.5]
    all_near $averages {{1.25 1.8333333333} {2.75 1.9166666667}} 1e-9
} -result ok

test average-1.4 {a partial period at the end is left out} -body {
    llength [measure::period_average {0 10} {1 1} 1.0 0 2.7]
} -result 2

test average-2.1 {a zero period fails} -body {
    measure::period_average {0 1 2} {0 1 2} 0 0 2
} -returnCodes error -result {the period must be positive, not 0}

test average-2.2 {a negative period fails} -body {
    measure::period_average {0 1 2} {0 1 2} -0.5 0 2
} -returnCodes error -result {the period must be positive, not -0.5}

test average-2.3 {a window starting before the data fails} -body {
    measure::period_average {0 1 2} {0 1 2} 0.5 -0.1 2
} -returnCodes error -match glob -result {window -0.1 to 2 lies outside the data*}

test average-2.4 {a window ending after the data fails} -body {
    measure::period_average {0 1 2} {0 1 2} 0.5 0 2.1
} -returnCodes error -match glob -result {window 0 to 2.1 lies outside the data*}

test average-2.5 {less than one period fails} -body {
    measure::period_average {0 1 2} {0 1 2} 1.5 0.2 1.6
} -returnCodes error -match glob -result {*holds no whole period of 1.5}

test average-2.6 {series of unequal length fail} -body {
    measure::period_average {0 1 2} {0 1} 0.5 0 2
} -returnCodes error -result {3 times but 2 values}

test average-2.7 {a garbled value fails} -body {
    measure::period_average {0 1 2} {0 x 2} 0.5 0 2
} -returnCodes error -result {value is not a number: "x"}

# settling

proc exponential {from final amplitude tau start} {
    set times [uneven_times 0 4e-6 2000]
    set values {}
    foreach t $times {
        if {$t < $start} {
            lappend values $from
        } else {
            lappend values [expr {$final + $amplitude * exp(-($t - $start) / $tau)}]
        }
    }
    list $times $values
}

test settle-1.1 {an exponential rising into the band} -body {
    lassign [exponential 2.0 2.5 -0.5 0.3e-6 1e-6] times values
    set settle [measure::settling_time $times $values 2.5 0.03 1e-6]
    near $settle [expr {0.3e-6 * log(0.5 / 0.03)}] 1e-9
} -result 1

test settle-1.2 {an exponential falling into the band} -body {
    lassign [exponential 3.0 2.5 0.5 0.3e-6 1e-6] times values
    set settle [measure::settling_time $times $values 2.5 0.03 1e-6]
    near $settle [expr {0.3e-6 * log(0.5 / 0.03)}] 1e-9
} -result 1

test settle-1.3 {the last exit counts, from above} -body {
    format %.6g [measure::settling_time {0 1 2 3 10} {0 1.2 0.95 1.0 1.0} 1.0 0.1 0]
} -result 1.4

test settle-1.4 {the last exit counts, from below} -body {
    format %.6g [measure::settling_time {0 1 2 3 10} {2 0.8 1.05 1.0 1.0} 1.0 0.1 0]
} -result 1.4

test settle-1.5 {the time is counted from start} -body {
    format %.6g [measure::settling_time {0 1 2 3 10} {0 1.2 0.95 1.0 1.0} 1.0 0.1 0.5]
} -result 0.9

test settle-1.6 {a start between samples is interpolated} -body {
    format %.6g [measure::settling_time {0 2 4} {0 2 2} 2.0 0.1 1]
} -result 0.9

test settle-1.7 {a signal inside the band from start has settled} -body {
    measure::settling_time {0 1 2 3} {0 1.0 1.02 0.99} 1.0 0.1 1
} -result 0

test settle-1.8 {a series starting after start settles no earlier than its first sample} -body {
    format %.6g [measure::settling_time {1 2 3} {1.0 1.02 0.99} 1.0 0.1 0.25]
} -result 0.75

test settle-2.1 {a signal outside the band at the end fails} -body {
    measure::settling_time {0 1 2 3} {0 1.0 1.0 1.2} 1.0 0.1 0
} -returnCodes error -match glob -result {never settles*}

test settle-2.2 {no data after start fails} -body {
    measure::settling_time {0 1 2 3} {0 1.0 1.0 1.0} 1.0 0.1 3
} -returnCodes error -match glob -result {no data after 3*}

test settle-2.3 {a zero band fails} -body {
    measure::settling_time {0 1 2 3} {0 1.0 1.0 1.0} 1.0 0 0
} -returnCodes error -result {the band must be positive, not 0}

# two-level swing

proc square {low high period duty stop} {
    set times {}
    set values {}
    for {set t 0.0} {$t < $stop - 1e-15} {set t [expr {$t + $period}]} {
        set edge [expr {$t + $duty * $period}]
        lappend times $t [expr {$t + 0.01 * $period}] [expr {$edge}] [expr {$edge + 0.01 * $period}]
        lappend values $low $high $high $low
    }
    lappend times $stop
    lappend values $low
    list $times $values
}

test swing-1.1 {a square wave from 0 to 3.3 V} -body {
    lassign [square 0.0 3.3 50e-9 0.45 1e-6] times values
    near [measure::swing $times $values 0.1e-6 0.9e-6] 3.3 0.01
} -result 1

test swing-1.2 {half the amplitude on a raised floor reads half} -body {
    lassign [square 1.1 2.75 50e-9 0.45 1e-6] times values
    near [measure::swing $times $values 0.1e-6 0.9e-6] 1.65 0.01
} -result 1

test swing-1.3 {the duty cycle does not move the swing} -body {
    lassign [square 0.0 2.0 50e-9 0.2 1e-6] times values
    near [measure::swing $times $values 0.1e-6 0.9e-6] 2.0 0.01
} -result 1

test swing-1.4 {only the window counts} -body {
    lassign [square 0.0 1.0 50e-9 0.5 1e-6] times1 values1
    lassign [square 0.0 3.0 50e-9 0.5 1e-6] times2 values2
    set times [concat $times1 [lmap t [lrange $times2 1 end] {expr {$t + 1e-6}}]]
    set values [concat $values1 [lrange $values2 1 end]]
    list [near [measure::swing $times $values 0.1e-6 0.9e-6] 1.0 0.01] \
        [near [measure::swing $times $values 1.1e-6 1.9e-6] 3.0 0.01]
} -result {1 1}

test swing-2.1 {a flat signal has no two levels} -body {
    measure::swing {0 1 2 3} {1 1 1 1} 0.5 2.5
} -returnCodes error -match glob -result {no two levels*}

test swing-2.2 {a window outside the data fails} -body {
    measure::swing {0 1 2 3} {0 1 0 1} 1 4
} -returnCodes error -match glob -result {window 1 to 4 lies outside*}

test swing-2.3 {a garbled value fails} -body {
    measure::swing {0 1 2 3} {0 1 x 1} 0.5 2.5
} -returnCodes error -result {value is not a number: "x"}

# first crossing of a level

test crossing-1.1 {a rising exponential reaches 63 % after one time constant} -body {
    lassign [exponential 2.0 3.0 -1.0 0.3e-6 1e-6] times values
    set time [measure::crossing_time $times $values [expr {2.0 + 0.632 * 1.0}] 1e-6]
    near [expr {$time - 1e-6}] 0.3e-6 2e-9
} -result 1

test crossing-1.2 {a falling exponential, the same} -body {
    lassign [exponential 3.0 2.0 1.0 0.15e-6 1e-6] times values
    set time [measure::crossing_time $times $values [expr {3.0 - 0.632 * 1.0}] 1e-6]
    near [expr {$time - 1e-6}] 0.15e-6 2e-9
} -result 1

test crossing-1.3 {the first crossing after start, not an earlier or later one} -body {
    list [format %.6g [measure::crossing_time {0 1 2 3 4} {0 2 0 2 0} 1.0 0]] \
        [format %.6g [measure::crossing_time {0 1 2 3 4} {0 2 0 2 0} 1.0 1.2]]
} -result {0.5 1.5}

test crossing-2.1 {a level never reached fails} -body {
    measure::crossing_time {0 1 2 3} {0 1 1 1} 2.0 0
} -returnCodes error -match glob -result {never reaches 2.0*}

test crossing-2.2 {a garbled level fails} -body {
    measure::crossing_time {0 1 2 3} {0 1 1 1} high 0
} -returnCodes error -result {level is not a number: "high"}

# band crossings

# second-order step from 2.5 to 2.55 at 1 us, damping 0.5: overshoot exp(-pi z / sqrt(1 - z^2)) = 16.3 %
proc damped_step {initial final zeta} {
    set times [uneven_times 0 10e-6 4000]
    set values {}
    set omega [expr {2 * 3.141592653589793 * 1e6}]
    set root [expr {sqrt(1 - $zeta * $zeta)}]
    foreach time $times {
        if {$time < 1e-6} {
            lappend values $initial
            continue
        }
        set t [expr {$time - 1e-6}]
        set decay [expr {exp(-$zeta * $omega * $t)}]
        set shape [expr {1 - $decay * (cos($omega * $root * $t) + $zeta / $root * sin($omega * $root * $t))}]
        lappend values [expr {$initial + ($final - $initial) * $shape}]
    }
    return [list $times $values]
}

test overshoot-1.1 {damping 0.5 gives 16.3 percent} -body {
    lassign [damped_step 2.5 2.55 0.5] times values
    format %.1f [measure::overshoot_pct $times $values 2.5 2.55 1e-6]
} -result 16.3

test overshoot-1.2 {a falling step is measured below its final value} -body {
    lassign [damped_step 2.55 2.5 0.5] times values
    format %.1f [measure::overshoot_pct $times $values 2.55 2.5 1e-6]
} -result 16.3

test overshoot-1.3 {damping 0.7 gives 4.6 percent, not the 16.3 of 0.5} -body {
    lassign [damped_step 2.5 2.55 0.7] times values
    format %.1f [measure::overshoot_pct $times $values 2.5 2.55 1e-6]
} -result 4.6

test overshoot-1.4 {a monotonic approach has none} -body {
    lassign [exponential 2.5 2.55 -0.05 0.3e-6 1e-6] times values
    measure::overshoot_pct $times $values 2.5 2.55 1e-6
} -result 0.0

test overshoot-1.5 {an undershoot before the start is not counted} -body {
    measure::overshoot_pct {0 1 2 3 4} {3.0 2.0 2.1 2.0 2.0} 2.0 2.5 1.5
} -result 0.0

test overshoot-2.1 {a zero step fails} -body {
    measure::overshoot_pct {0 1 2} {1 1 1} 1.0 1.0 0
} -returnCodes error -match glob -result {*zero*}

test overshoot-2.2 {a garbled final value fails} -body {
    measure::overshoot_pct {0 1 2} {1 1 1} 1.0 abc 0
} -returnCodes error -match glob -result *

test overshoot-2.3 {no data after the start fails} -body {
    measure::overshoot_pct {0 1 2} {1 2 2} 1.0 2.0 5
} -returnCodes error -match glob -result {*no data*}

test averaged-1.1 {a column read from a file and averaged per period} -body {
    set rows {}
    foreach t {0 1e-9 2e-9 3e-9 4e-9} {
        lappend rows [list $t [expr {1.0 + 1e9 * $t}] 7.0]
    }
    set path [scratch_file averaged.txt [table_text {time v(vout)-v(vdd) other} $rows]]
    lassign [measure::averaged_column $path v(vout)-v(vdd) 2e-9 0 4e-9] times values
    list [lmap t $times {format %.1e $t}] [lmap v $values {format %.3f $v}]
} -result {{1.0e-09 3.0e-09} {2.000 4.000}}

test averaged-2.1 {a missing column fails} -body {
    set path [scratch_file averaged2.txt [table_text {time vout} {{0 1} {1e-9 1} {2e-9 1}}]]
    measure::averaged_column $path v(vout)-v(vdd) 1e-9 0 2e-9
} -returnCodes error -match glob -result *

test mean-1.1 {mean of the samples strictly inside the window} -body {
    measure::mean_between {0 1 2 3 4 5} {9 1 2 3 4 9} 0.5 4.5
} -result 2.5

test mean-1.2 {a window that catches the outliers gives another mean} -body {
    measure::mean_between {0 1 2 3 4 5} {9 1 2 3 4 9} 3.5 5.5
} -result 6.5

test mean-2.1 {an empty window fails} -body {
    measure::mean_between {0 1 2} {1 2 3} 1.2 1.8
} -returnCodes error -match glob -result {*no samples*}

test mean-2.2 {a garbled bound fails} -body {
    measure::mean_between {0 1 2} {1 2 3} x 1.8
} -returnCodes error -match glob -result *

test crossings-1.1 {a monotonic approach crosses nothing} -body {
    lassign [exponential 2.0 2.5 -0.5 0.3e-6 1e-6] times values
    measure::band_crossings $times $values 2.5 0.03 1e-6
} -result 0

test crossings-1.2 {one overshoot from below} -body {
    measure::band_crossings {0 1 2 3 4} {0 1.3 1.0 1.0 1.0} 1.0 0.1 0
} -result 1

test crossings-1.3 {one overshoot from above} -body {
    measure::band_crossings {0 1 2 3 4} {2 0.7 1.0 1.0 1.0} 1.0 0.1 0
} -result 1

test crossings-1.4 {ringing below, above, below} -body {
    measure::band_crossings {0 1 2 3 4} {0 1.3 0.7 1.0 1.0} 1.0 0.1 0
} -result 2

test crossings-1.5 {ringing above, below, above} -body {
    measure::band_crossings {0 1 2 3 4} {2 0.7 1.3 1.0 1.0} 1.0 0.1 0
} -result 2

test crossings-1.6 {a dip into the band and back out the same side is no passage} -body {
    measure::band_crossings {0 1 2 3} {0 0.95 0 1.0} 1.0 0.1 0
} -result 0

test crossings-1.7 {only what follows start counts} -body {
    measure::band_crossings {0 1 2 3 4} {0 1.3 0.7 1.0 1.0} 1.0 0.1 0.9
} -result 1

test crossings-2.1 {no data after start fails} -body {
    measure::band_crossings {0 1 2} {0 1 1} 1.0 0.1 2
} -returnCodes error -match glob -result {no data after 2*}

test crossings-2.2 {a negative band fails} -body {
    measure::band_crossings {0 1 2} {0 1 1} 1.0 -0.1 0
} -returnCodes error -result {the band must be positive, not -0.1}

# peak to peak

test ripple-1.1 {a triangle on uneven steps} -body {
    set times {}
    set values {}
    foreach t [lsort -real -unique [concat [uneven_times 0 1e-6 333] \
            [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {expr {$k * 50e-9}}]]] {
        set phase [expr {fmod($t, 100e-9) / 100e-9}]
        lappend times $t
        lappend values [expr {$phase < 0.5 ? 1.0 + 0.6 * $phase : 1.6 - 0.6 * $phase}]
    }
    format %.9f [measure::peak_to_peak $times $values 0.2e-6 0.8e-6]
} -result 0.300000000

test ripple-1.2 {window ends between samples are interpolated} -body {
    list [measure::peak_to_peak {0 1 2} {0 1 0} 0.25 0.75] \
        [measure::peak_to_peak {0 1 2} {0 1 0} 0.25 1.5] \
        [measure::peak_to_peak {0 1 2} {1 0 1} 1.5 2]
} -result {0.5 0.75 0.5}

test ripple-2.1 {a window outside the data fails} -body {
    measure::peak_to_peak {0 1 2} {0 1 0} 0.5 2.5
} -returnCodes error -match glob -result {window 0.5 to 2.5 lies outside the data*}

test ripple-2.2 {an empty window fails} -body {
    measure::peak_to_peak {0 1 2} {0 1 0} 1 1
} -returnCodes error -result {window 1 to 1 is empty}

# netlists

set leaf_cells {
** sch_path: xschem/pump_leaf.sch
.subckt pump_leaf VDD P1 OUT VSS
*.iopin VDD
*.ipin P1
XM1 n1 P1 VDD VDD sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
* a comment between continuation lines
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1 P1 n1 sky130_fd_pr__cap_mim_m3_1 W=40 L=50 MF=1 m=1
XM2 OUT n1 n1 n1 sky130_fd_pr__nfet_05v0_nvt L=0.9 W=2 nf=1 mult=1 m=1
XR1 OUT VSS VSS sky130_fd_pr__res_high_po W=1 L=100 mult=1 m=1
XD1 VSS n1 sky130_fd_pr__diode_pw2nd_05v5 area = 1e12 perim = 4e6
C1 n1 VSS 20f $ wire load
.ends

.subckt clamp A K
XM3 A gnd K A sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
.ends
}

set rail_subcircuit {
.subckt rail VDD VSS EN CLK REFN VOUT
xcore VDD CLK VOUT VSS pump_leaf
xtop VOUT EN ends
.ends rail

.subckt ends A B
xclamp A inner clamp
Rb inner B 10k
XC2 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
}

test flatten-1.1 {devices and their nodes as ngspice names them} -body {
    measure::flatten_devices [list $leaf_cells $rail_subcircuit] "xrail vdd 0 en clk refn vout rail"
} -result [list \
    [mos xrail.xcore.xm1 xrail.xcore.n1 clk vdd vdd] \
    [mim xrail.xcore.xc1 clk xrail.xcore.n1] \
    [dict create name xrail.xcore.xm2 kind mos model sky130_fd_pr__nfet_05v0_nvt \
        nodes [dict create d vout g xrail.xcore.n1 s xrail.xcore.n1 b xrail.xcore.n1]] \
    [dict create name xrail.xtop.xclamp.xm3 kind mos model sky130_fd_pr__pfet_g5v0d10v5 \
        nodes [dict create d vout g 0 s xrail.xtop.inner b vout]] \
    [mim xrail.xtop.xc2 vout en]]

test flatten-1.2 {the first of two definitions is kept, as in ngspice} -body {
    set second {
.subckt clamp A K
XM9 A K K K sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends
}
    lmap device [measure::flatten_devices [list $leaf_cells $second $rail_subcircuit] \
        "xrail vdd 0 en clk refn vout rail"] {dict get $device name}
} -result {xrail.xcore.xm1 xrail.xcore.xc1 xrail.xcore.xm2 xrail.xtop.xclamp.xm3 xrail.xtop.xc2}

test flatten-1.3 {global nodes keep their own name} -body {
    set cells {
.global vbias
.subckt leaf A
XM1 A vbias A A sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends
}
    dict get [lindex [measure::flatten_devices [list $cells] "x1 a leaf"] 0] nodes
} -result {d a g vbias s a b a}

test flatten-1.4 {includes are read relative to the including file} -body {
    file mkdir [file join $scratch_path spice]
    scratch_file spice/leaf.spice $leaf_cells
    set path [scratch_file top.spice ".include \"spice/leaf.spice\"\n$rail_subcircuit"]
    llength [measure::flatten_devices [list [measure::read_netlist $path]] \
        "xrail vdd 0 en clk refn vout rail"]
} -result 5

test flatten-2.1 {an unknown subcircuit fails} -body {
    measure::flatten_devices [list $rail_subcircuit] "xrail vdd 0 en clk refn vout rail"
} -returnCodes error -result {xcore in subcircuit rail (xrail) uses the unknown subcircuit pump_leaf}

test flatten-2.2 {a kit device outside the checked set fails} -body {
    set cells {
.subckt leaf A B
XM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
}
    measure::flatten_devices [list $cells] "x1 a b leaf"
} -returnCodes error -match glob -result {*unknown subcircuit sky130_fd_pr__nfet_01v8}

test flatten-2.3 {a bare MOS element fails} -body {
    set cells {
.subckt leaf A B
M1 A B 0 0 nmos_model W=1u L=1u
.ends
}
    measure::flatten_devices [list $cells] "x1 a b leaf"
} -returnCodes error -match glob -result {m1 in subcircuit leaf (x1) is a bare MOS element*}

test flatten-2.4 {a wrong node count fails} -body {
    measure::flatten_devices [list $leaf_cells $rail_subcircuit] "xrail vdd 0 en clk refn rail"
} -returnCodes error -result {xrail in the top level has 5 nodes, but rail has 6 ports}

test flatten-2.5 {a MOS with three nodes fails} -body {
    set cells {
.subckt leaf A B
XM1 A B 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends
}
    measure::flatten_devices [list $cells] "x1 a b leaf"
} -returnCodes error -match glob -result {*has 3 nodes, but sky130_fd_pr__nfet_g5v0d10v5 has 4}

test flatten-2.6 {a subcircuit without .ends fails} -body {
    measure::flatten_devices [list ".subckt leaf A\nR1 A 0 1k\n"] "x1 a leaf"
} -returnCodes error -result {subcircuit leaf has no .ends}

test flatten-2.7 {a top line that is no instance fails} -body {
    measure::flatten_devices [list $leaf_cells $rail_subcircuit] "r1 vdd 0 1k"
} -returnCodes error -match glob -result {the top instance must be one X line*}

test flatten-2.8 {a missing include fails} -body {
    measure::read_netlist [scratch_file lost.spice ".include absent.spice\n"]
} -returnCodes error -match glob -result {netlist */absent.spice does not exist}

test flatten-2.9 {a subcircuit that instantiates itself fails} -body {
    measure::flatten_devices [list ".subckt loop A\nx1 A loop\n.ends\n"] "x1 a loop"
} -returnCodes error -match glob -result {subcircuits nest deeper than 64*}

# gate oxide and MIM stress

set stress_table [dict create \
    time    {0    1e-6 2e-6} \
    v(a)    {5.2  1.0  0.5} \
    v(b)    {0.3  2.0  1.0} \
    v(c)    {1.0  1.5  3.6} \
    v(d)    {0.5  0.5  0.5}]

test stress-1.1 {worst on the first device at the first sample} -body {
    set devices [list [mos m1 b a 0 b] [mos m2 c b a 0] [mos m3 a c b d]]
    list [pick [measure::largest_gate_voltage $devices $stress_table]] \
        [pick [measure::largest_gate_voltage [lreverse $devices] $stress_table]]
} -result {{m1 g-s 5.2 0} {m1 g-s 5.2 0}}

test stress-1.2 {worst on the last device at the last sample, gate below} -body {
    set table [dict replace $stress_table v(a) {3.0 1.0 0.5} v(c) {1.0 1.5 -1.8} v(d) {0.5 0.5 3.6}]
    set devices [list [mos m1 b a 0 b] [mos m2 c b a 0] [mos m3 a c b d]]
    list [pick [measure::largest_gate_voltage $devices $table]] \
        [pick [measure::largest_gate_voltage [lreverse $devices] $table]]
} -result {{m3 g-b 5.4 2e-06} {m3 g-b 5.4 2e-06}}

test stress-1.3 {a gate far below its drain beats one a little above} -body {
    set table [dict create time {0 1} g {4.0 0.2} x {0.0 5.3}]
    pick [measure::largest_gate_voltage [list [mos m1 x g x 0]] $table]
} -result {m1 g-d 5.1 1}

test stress-1.4 {a node that sorts ahead of ground} -body {
    set table [dict create time {0 1} #n {0.0 -5.3}]
    pick [measure::largest_gate_voltage [list [mos m1 #n 0 #n #n]] $table]
} -result {m1 g-d 5.3 1}

test stress-1.5 {MIM capacitors, worst on the first and on the last} -body {
    set table [dict create time {0 1e-6 2e-6} p {4.8 1 1} q {0 0 0.2} r {1 1 4.9} s {0 0.5 -0.3}]
    set first [list [mim c1 p q] [mim c3 q 0]]
    set last [list [mim c1 p q] [mim c3 q 0] [mim c2 r s]]
    lmap devices [list $first [lreverse $first] $last [lreverse $last]] {
        pick [measure::largest_cap_voltage $devices $table]
    }
} -result {{c1 c0-c1 4.8 0} {c1 c0-c1 4.8 0} {c2 c0-c1 5.2 2e-06} {c2 c0-c1 5.2 2e-06}}

test stress-1.6 {a rail flattened and read from ngspice output} -body {
    set cells {
.subckt leaf IN OUT VSS
XM1 OUT IN mid VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
R1 mid VSS 1k
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
}
    set rail {
.subckt rail VDD VSS IN VOUT
Xcore IN n1 VSS leaf
Rl VDD n1 10k
Xb n1 VOUT 0 leaf
Rb VDD VOUT 10k
.ends
}
    set devices [measure::flatten_devices [list $cells $rail] "xrail vdd 0 in vout rail"]
    set path [file join $here cases wrdata_allv.txt]
    set columns [measure::device_columns $devices [measure::read_header $path]]
    set table [measure::read_table $path $columns]
    list $columns [pick [measure::largest_cap_voltage $devices $table]] \
        [format %.8f [dict get [measure::largest_gate_voltage $devices $table] value]]
} -result {{xrail.n1 in xrail.xcore.mid vout xrail.xb.mid} {xrail.xcore.xc1 c0-c1 3.3 0} 3.29999992}

test stress-2.1 {a device node with no column fails} -body {
    measure::largest_gate_voltage [list [mos m1 a b 0 0] [mos m2 a e 0 0]] $stress_table
} -returnCodes error -result {no column for node e (g of m2)}

test stress-2.2 {a capacitor node with no column fails} -body {
    measure::largest_cap_voltage [list [mim c1 a b] [mim c2 a xrail.n9]] $stress_table
} -returnCodes error -result {no column for node xrail.n9 (c1 of c2)}

test stress-2.3 {no MOS device fails} -body {
    measure::largest_gate_voltage [list [mim c1 a b]] $stress_table
} -returnCodes error -result {no device of kind mos to check}

test stress-2.4 {no MIM capacitor fails} -body {
    measure::largest_cap_voltage [list [mos m1 a b 0 0]] $stress_table
} -returnCodes error -result {no device of kind mim to check}

test stress-2.5 {columns for a missing node fail} -body {
    measure::device_columns [list [mos m1 a b 0 q]] {time v(a) v(b)}
} -returnCodes error -result {no column for node q (b of m1)}

test stress-2.6 {one node under two names fails} -body {
    measure::largest_gate_voltage [list [mos m1 a b 0 0]] \
        [dict create time {0 1} a {0 1} v(a) {0 1} b {0 1}]
} -returnCodes error -result {columns a and v(a) hold the same node}

# figures

test report-1.1 {a figure in ngspice style} -body {
    measure::report vout_minus_vdd 2.5
    measure::report settle_heavy_us -1.25e-7
} -output "vout_minus_vdd = 2.500000e+00\nsettle_heavy_us = -1.250000e-07\n"

test report-2.1 {a figure that is not a number fails} -body {
    measure::report ripple_mv nan
} -returnCodes error -result {figure ripple_mv is not a finite number: "nan"}

test report-2.2 {an empty figure fails} -body {
    measure::report ripple_mv {}
} -returnCodes error -result {figure ripple_mv is not a finite number: ""}

test report-2.3 {a name with a space fails} -body {
    measure::report "ripple mv" 1.0
} -returnCodes error -result {figure name "ripple mv" is not a plain word}

test fit-1.1 {a line through exact points} -body {
    lassign [measure::fit_line {0 1 2 3} {1 3 5 7}] slope intercept
    list [near $slope 2.0 1e-12] [near $intercept 1.0 1e-12]
} -result {1 1}

test fit-1.2 {the order of the points does not matter} -body {
    lassign [measure::fit_line {3 0 2 1} {7 1 5 3}] slope intercept
    list [near $slope 2.0 1e-12] [near $intercept 1.0 1e-12]
} -result {1 1}

test fit-1.3 {a falling line keeps its sign} -body {
    lassign [measure::fit_line {0 1 2} {4 2 0}] slope intercept
    list [near $slope -2.0 1e-12] [near $intercept 4.0 1e-12]
} -result {1 1}

test fit-1.4 {one point fails} -body {
    measure::fit_line {1} {2}
} -returnCodes error -match glob -result {a line needs two or more points*}

test fit-1.5 {points of one abscissa fail} -body {
    measure::fit_line {1 1 1} {1 2 3}
} -returnCodes error -result {a line through points of one abscissa}

test fit-1.6 {unequal lists fail} -body {
    measure::fit_line {1 2 3} {1 2}
} -returnCodes error -match glob -result {a line needs two or more points*}

test fit-2.1 {a plane through exact points} -body {
    set xs {0 1 0 1 2}
    set ys {0 0 1 1 3}
    set zs {}
    foreach x $xs y $ys {lappend zs [expr {3.0 * $x - 2.0 * $y + 0.5}]}
    lassign [measure::fit_plane $xs $ys $zs] a b c
    list [near $a 3.0 1e-9] [near $b -2.0 1e-9] [near $c 0.5 1e-9]
} -result {1 1 1}

test fit-2.2 {a plane without its constant, coefficients not swapped} -body {
    set xs {1 2 0 3}
    set ys {0 1 2 5}
    set zs {}
    foreach x $xs y $ys {lappend zs [expr {4.0 * $x + 0.25 * $y}]}
    lassign [measure::fit_plane $xs $ys $zs 0] a b
    list [near $a 4.0 1e-9] [near $b 0.25 1e-9]
} -result {1 1}

test fit-2.3 {too few points fail} -body {
    measure::fit_plane {0 1 2} {0 1 2} {0 1 2}
} -returnCodes error -match glob -result {a fit of 3 coefficients needs more than 3 points}

test fit-2.4 {points on one line do not fix a plane} -body {
    measure::fit_plane {0 1 2 3} {0 2 4 6} {0 1 2 3}
} -returnCodes error -result {the points do not fix a plane}

file delete -force $scratch_path
cleanupTests
