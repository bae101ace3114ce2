package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_header read_table column times unzip period_average averaged_column \
        settling_time band_crossings overshoot_pct mean_between peak_to_peak swing crossing_time read_netlist flatten_devices \
        device_columns largest_gate_voltage largest_cap_voltage report fit_line fit_plane

    variable mos_models {
        sky130_fd_pr__nfet_g5v0d10v5
        sky130_fd_pr__pfet_g5v0d10v5
        sky130_fd_pr__nfet_05v0_nvt
    }
    variable cap_models {sky130_fd_pr__cap_mim_m3_1}

    # kit devices with neither a gate oxide nor a MIM dielectric
    variable passive_pattern {^sky130_fd_pr__(res_|diode_|model__parasitic__diode_)}

    # decimal numbers only, so nan, inf, hex and octal never get in
    variable number {[-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable row_pattern "^\[ \t\]*(?:$number\[ \t\]+)*$number\[ \t\r\]*\$"
}

# waveform tables
#
# A deck writes its waveforms for these procedures with
#     set wr_singlescale
#     set wr_vecnames
#     wrdata NAME.txt v(vout) v(vdd)
# The stress deck writes every node voltage of the rail with "wrdata stress.txt
# allv" instead, after a run that keeps the default of saving every node (no
# .save line). In ngspice-45 that gives one time column and bare lower-case
# names (xrail.xcore.n1a), plus the body nodes of each kit MOS
# (m.xrail.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5#body). "wrdata ... all" must
# not be used, because it repeats the time column and adds branch currents.

proc measure::OpenTable {path} {
    if {![file isfile $path]} {
        error "waveform table $path does not exist"
    }
    return [open $path r]
}

proc measure::Header {channel path} {
    variable number
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            break
        }
    }
    if {[string trim $line] eq ""} {
        error "waveform table $path is empty"
    }

    set names [regexp -all -inline {\S+} $line]
    foreach name $names {
        if {[regexp "^$number\$" $name]} {
            error "waveform table $path has no header line (the deck must set wr_vecnames)"
        }
    }
    set seen {}
    foreach name $names {
        if {[dict exists $seen $name]} {
            error "waveform table $path names the column $name twice"
        }
        dict set seen $name 1
    }
    return $names
}

proc measure::read_header {path} {
    set channel [OpenTable $path]
    try {
        return [Header $channel $path]
    } finally {
        close $channel
    }
}

proc measure::read_table {path {names {}}} {
    variable row_pattern
    set channel [OpenTable $path]
    try {
        set header [Header $channel $path]
        set width [llength $header]

        set keep [list 0]
        if {[llength $names]} {
            foreach name $names {
                set index [lsearch -exact $header $name]
                if {$index < 0} {
                    error "waveform table $path has no column $name"
                }
                if {$index ni $keep} {
                    lappend keep $index
                }
            }
        } else {
            for {set index 1} {$index < $width} {incr index} {
                lappend keep $index
            }
        }
        foreach index $keep {
            set columns($index) {}
        }

        set line_number 1
        set rows 0
        while {[gets $channel line] >= 0} {
            incr line_number
            if {[string trim $line] eq ""} {
                continue
            }
            if {![regexp $row_pattern $line]} {
                error "$path:$line_number: not a row of numbers: [string range [string trim $line] 0 79]"
            }
            if {[llength $line] != $width} {
                error "$path:$line_number: the row holds [llength $line] of the $width columns"
            }
            set time [lindex $line 0]
            if {$rows > 0 && $time < $previous} {
                error "$path:$line_number: time $time runs backwards"
            }
            set previous $time
            foreach index $keep {
                lappend columns($index) [lindex $line $index]
            }
            incr rows
        }
    } finally {
        close $channel
    }

    if {$rows == 0} {
        error "waveform table $path has a header but no data"
    }
    set table [dict create]
    foreach index $keep {
        dict set table [lindex $header $index] $columns($index)
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name in the waveform table"
    }
    return [dict get $table $name]
}

proc measure::times {table} {
    return [lindex [dict values $table] 0]
}

proc measure::unzip {pairs} {
    set times {}
    set values {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "expected pairs of time and value, got \"$pair\""
        }
        lappend times [lindex $pair 0]
        lappend values [lindex $pair 1]
    }
    return [list $times $values]
}

# series helpers

proc measure::Number {what value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
        error "$what is not a number: \"$value\""
    }
}

proc measure::CheckSeries {times values} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "a series needs at least two samples"
    }
    set previous {}
    foreach time $times value $values {
        Number time $time
        Number value $value
        if {$previous ne "" && $time < $previous} {
            error "time $time runs backwards"
        }
        set previous $time
    }
    if {[lindex $times end] <= [lindex $times 0]} {
        error "the series spans no time"
    }
}

# index of the sample that starts the segment holding time
proc measure::Segment {times time} {
    set index [lsearch -sorted -real -bisect $times $time]
    set last [expr {[llength $times] - 2}]
    if {$index > $last} {
        set index $last
    }
    if {$index < 0} {
        set index 0
    }
    return $index
}

proc measure::Interpolate {times values index time} {
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc measure::ValueAt {times values time} {
    return [Interpolate $times $values [Segment $times $time] $time]
}

# samples from start to the end, the first one interpolated at start. A series
# that begins after start is taken from its first sample, since nothing is known
# before it.
proc measure::After {times values start} {
    if {$start >= [lindex $times end]} {
        error "no data after $start (the series ends at [lindex $times end])"
    }
    if {$start <= [lindex $times 0]} {
        return [list $times $values]
    }
    set index [Segment $times $start]
    set window_times [list $start]
    set window_values [list [Interpolate $times $values $index $start]]
    foreach time [lrange $times $index+1 end] value [lrange $values $index+1 end] {
        if {$time > $start} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    return [list $window_times $window_values]
}

proc measure::CheckWindow {times from to} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from >= $to} {
        error "window $from to $to is empty"
    }
    if {$from < $first || $to > $last} {
        error "window $from to $to lies outside the data ($first to $last)"
    }
}

# mean of the samples inside a window, as of a series of period averages

proc measure::mean_between {times values from to} {
    CheckSeries $times $values
    Number from $from
    Number to $to
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples between $from and $to"
    }
    return [expr {$sum / $count}]
}

# period averages

proc measure::period_average {times values period from to} {
    CheckSeries $times $values
    Number period $period
    Number from $from
    Number to $to
    if {$period <= 0} {
        error "the period must be positive, not $period"
    }
    CheckWindow $times $from $to
    set count [expr {int(floor(($to - $from) / $period + 1e-9))}]
    if {$count < 1} {
        error "window $from to $to holds no whole period of $period"
    }

    set area 0.0
    set cumulative [list $area]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
        lappend cumulative $area
    }

    set averages {}
    set begin_area [AreaAt $times $values $cumulative $from]
    for {set k 0} {$k < $count} {incr k} {
        set begin [expr {$from + $k * $period}]
        set end [expr {min($from + ($k + 1) * $period, [lindex $times end])}]
        set end_area [AreaAt $times $values $cumulative $end]
        lappend averages [list [expr {$begin + 0.5 * $period}] \
            [expr {($end_area - $begin_area) / $period}]]
        set begin_area $end_area
    }
    return $averages
}

# one column of a waveform file, averaged over each period: {t_mid...} {average...}

proc measure::averaged_column {path name period from to} {
    set table [read_table $path [list $name]]
    return [unzip [period_average [times $table] [column $table $name] $period $from $to]]
}

proc measure::AreaAt {times values cumulative time} {
    set index [Segment $times $time]
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    set value [Interpolate $times $values $index $time]
    return [expr {[lindex $cumulative $index] + 0.5 * ($time - $t0) * ($v0 + $value)}]
}

# two-level signals: time-weighted mean above the midpoint less the mean below it,
# leaving out the segments that cross the midpoint (the edges)

proc measure::swing {times values from to} {
    CheckSeries $times $values
    Number from $from
    Number to $to
    CheckWindow $times $from $to
    lassign [After $times $values $from] window_times window_values
    set top -inf
    set bottom inf
    foreach time $window_times value $window_values {
        if {$time > $to} break
        set top [expr {max($top, $value)}]
        set bottom [expr {min($bottom, $value)}]
    }
    set middle [expr {0.5 * ($top + $bottom)}]
    set high_time 0.0
    set high_area 0.0
    set low_time 0.0
    set low_area 0.0
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
            v0 [lrange $window_values 0 end-1] v1 [lrange $window_values 1 end] {
        if {$t0 >= $to} break
        set t1 [expr {min($t1, $to)}]
        set width [expr {$t1 - $t0}]
        set mean [expr {0.5 * ($v0 + $v1)}]
        if {$v0 > $middle && $v1 > $middle} {
            set high_time [expr {$high_time + $width}]
            set high_area [expr {$high_area + $width * $mean}]
        } elseif {$v0 < $middle && $v1 < $middle} {
            set low_time [expr {$low_time + $width}]
            set low_area [expr {$low_area + $width * $mean}]
        }
    }
    if {$high_time <= 0 || $low_time <= 0} {
        error "no two levels between $from and $to"
    }
    return [expr {$high_area / $high_time - $low_area / $low_time}]
}

# first time after start at which a series reaches level, from either side

proc measure::crossing_time {times values level start} {
    CheckSeries $times $values
    Number level $level
    Number start $start
    lassign [After $times $values $start] window_times window_values
    set t0 [lindex $window_times 0]
    set v0 [lindex $window_values 0]
    if {$v0 == $level} {
        return $t0
    }
    foreach t1 [lrange $window_times 1 end] v1 [lrange $window_values 1 end] {
        if {($v0 - $level) * ($v1 - $level) <= 0} {
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    error "never reaches $level after $start"
}

# settling and band crossings

proc measure::CheckBand {final band start} {
    Number final $final
    Number band $band
    Number start $start
    if {$band <= 0} {
        error "the band must be positive, not $band"
    }
}

proc measure::settling_time {times values final band start} {
    CheckSeries $times $values
    CheckBand $final $band $start
    lassign [After $times $values $start] window_times window_values

    set outside -1
    set index 0
    foreach value $window_values {
        if {abs($value - $final) > $band} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return [expr {[lindex $window_times 0] - $start}]
    }
    if {$outside == [llength $window_values] - 1} {
        error "never settles: [lindex $window_values end] at the end lies outside $final +/- $band"
    }

    set t0 [lindex $window_times $outside]
    set t1 [lindex $window_times $outside+1]
    set v0 [lindex $window_values $outside]
    set v1 [lindex $window_values $outside+1]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    set crossing [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    return [expr {$crossing - $start}]
}

proc measure::band_crossings {times values final band start} {
    CheckSeries $times $values
    CheckBand $final $band $start
    lassign [After $times $values $start] window_times window_values

    set count 0
    set side 0
    foreach value $window_values {
        if {$value > $final + $band} {
            set here 1
        } elseif {$value < $final - $band} {
            set here -1
        } else {
            continue
        }
        if {$side != 0 && $here != $side} {
            incr count
        }
        set side $here
    }
    return $count
}

# overshoot of a step response, in percent of the step; 0 for a monotonic one

proc measure::overshoot_pct {times values initial final start} {
    CheckSeries $times $values
    Number initial $initial
    Number final $final
    Number start $start
    set step [expr {$final - $initial}]
    if {$step == 0} {
        error "the step from $initial to $final is zero"
    }
    lassign [After $times $values $start] window_times window_values
    set sorted [lsort -real $window_values]
    set peak [expr {$step > 0 ? [lindex $sorted end] : [lindex $sorted 0]}]
    return [expr {max(0.0, 100.0 * ($peak - $final) / $step)}]
}

# ripple

proc measure::peak_to_peak {times values from to} {
    CheckSeries $times $values
    Number from $from
    Number to $to
    CheckWindow $times $from $to

    set low [ValueAt $times $values $from]
    set high $low
    foreach time [list {*}$times $to] value [list {*}$values [ValueAt $times $values $to]] {
        if {$time > $from && $time <= $to} {
            if {$value < $low} {
                set low $value
            }
            if {$value > $high} {
                set high $value
            }
        }
    }
    return [expr {$high - $low}]
}

# netlists

proc measure::read_netlist {path {depth 0}} {
    if {$depth > 16} {
        error "netlist includes nest deeper than 16 at $path"
    }
    if {![file isfile $path]} {
        error "netlist $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))} $line -> double single bare]} {
            set name "$double$single$bare"
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend lines [read_netlist $name [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# logical lines: continuations joined, comments dropped
proc measure::Lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {(^|[ \t])[$;].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "netlist starts with a continuation line: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne ""} {
            lappend lines $line
        }
    }
    return $lines
}

# words of a card, keeping quoted and braced expressions whole and
# joining "key = value" into one word
proc measure::Words {line} {
    set words {}
    foreach word [regexp -all -inline {(?:'[^']*'|"[^"]*"|\{[^\}]*\}|[^\s'"\{])+} $line] {
        if {[llength $words] && ([string index $word 0] eq "=" || [string index [lindex $words end] end] eq "=")} {
            lset words end "[lindex $words end]$word"
        } else {
            lappend words $word
        }
    }
    return $words
}

# the words before the parameters
proc measure::Positional {words} {
    set positional {}
    foreach word $words {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
            break
        }
        lappend positional $word
    }
    return $positional
}

proc measure::ParseNetlists {texts} {
    set subcircuits [dict create]
    set globals {}
    set current {}
    set in_control 0

    foreach text $texts {
        foreach line [Lines $text] {
            set words [Words $line]
            set card [string tolower [lindex $words 0]]
            if {$in_control} {
                if {$card eq ".endc"} {
                    set in_control 0
                }
                continue
            }
            switch -- $card {
                .control {
                    set in_control 1
                }
                .subckt {
                    if {$current ne ""} {
                        error "nested .subckt [lindex $words 1] inside $current is not supported"
                    }
                    set positional [string tolower [Positional $words]]
                    if {[llength $positional] < 2} {
                        error "garbled card: $line"
                    }
                    set current [lindex $positional 1]
                    set ports [lrange $positional 2 end]
                    set body {}
                }
                .ends {
                    if {$current eq ""} {
                        error ".ends without .subckt"
                    }
                    # ngspice keeps the first definition of a subcircuit
                    if {![dict exists $subcircuits $current]} {
                        dict set subcircuits $current [dict create ports $ports body $body]
                    }
                    set current {}
                }
                .global {
                    foreach node [lrange $words 1 end] {
                        lappend globals [string tolower $node]
                    }
                }
                default {
                    if {$current ne "" && [string index $card 0] ne "."} {
                        lappend body $line
                    }
                }
            }
        }
        if {$current ne ""} {
            error "subcircuit $current has no .ends"
        }
    }
    return [dict create subcircuits $subcircuits globals $globals]
}

proc measure::MapNode {node path ports globals} {
    set node [string tolower $node]
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    if {$path eq "" || $node in $globals} {
        return $node
    }
    return $path.$node
}

proc measure::Expand {netlist line path ports context depth devices_name} {
    variable mos_models
    variable cap_models
    variable passive_pattern
    upvar $devices_name devices

    set words [Words $line]
    set name [string tolower [lindex $words 0]]
    switch -- [string index $name 0] {
        x {}
        m {
            error "$name in $context is a bare MOS element, which gets no oxide check"
        }
        default {
            return
        }
    }

    set positional [Positional $words]
    if {[llength $positional] < 2} {
        error "garbled instance in $context: $line"
    }
    set model [string tolower [lindex $positional end]]
    set nodes {}
    foreach node [lrange $positional 1 end-1] {
        lappend nodes [MapNode $node $path $ports [dict get $netlist globals]]
    }
    set instance [expr {$path eq "" ? $name : "$path.$name"}]

    if {[dict exists $netlist subcircuits $model]} {
        if {$depth > 64} {
            error "subcircuits nest deeper than 64 at $instance (a loop?)"
        }
        set definition [dict get $netlist subcircuits $model]
        set formal [dict get $definition ports]
        if {[llength $formal] != [llength $nodes]} {
            error "$name in $context has [llength $nodes] nodes, but $model has [llength $formal] ports"
        }
        set inner [dict create]
        foreach port $formal node $nodes {
            dict set inner $port $node
        }
        foreach child [dict get $definition body] {
            Expand $netlist $child $instance $inner "subcircuit $model ($instance)" \
                [expr {$depth + 1}] devices
        }
    } elseif {$model in $mos_models} {
        if {[llength $nodes] != 4} {
            error "$name in $context has [llength $nodes] nodes, but $model has 4"
        }
        lassign $nodes drain gate source bulk
        lappend devices [dict create name $instance kind mos model $model \
            nodes [dict create d $drain g $gate s $source b $bulk]]
    } elseif {$model in $cap_models} {
        if {[llength $nodes] != 2} {
            error "$name in $context has [llength $nodes] nodes, but $model has 2"
        }
        lassign $nodes top bottom
        lappend devices [dict create name $instance kind mim model $model \
            nodes [dict create c0 $top c1 $bottom]]
    } elseif {![regexp $passive_pattern $model]} {
        error "$name in $context uses the unknown subcircuit $model"
    }
}

# every MOS and MIM device under the top instance, with its nodes named as
# ngspice names their vectors
proc measure::flatten_devices {texts top} {
    set netlist [ParseNetlists $texts]
    set lines [Lines $top]
    if {[llength $lines] != 1 || [string tolower [string index [lindex $lines 0] 0]] ne "x"} {
        error "the top instance must be one X line, not \"$top\""
    }
    set devices {}
    Expand $netlist [lindex $lines 0] "" {} "the top level" 0 devices
    return $devices
}

# oxide and dielectric stress

# table columns by node name, with or without v()
proc measure::NodeIndex {names} {
    set index [dict create]
    foreach name $names {
        set node [string tolower $name]
        regexp {^v\((.*)\)$} $node -> node
        if {[dict exists $index $node]} {
            error "columns [dict get $index $node] and $name hold the same node"
        }
        dict set index $node $name
    }
    return $index
}

proc measure::device_columns {devices header} {
    set index [NodeIndex [lrange $header 1 end]]
    set columns {}
    foreach device $devices {
        dict for {terminal node} [dict get $device nodes] {
            if {$node eq "0"} {
                continue
            }
            if {![dict exists $index $node]} {
                error "no column for node $node ($terminal of [dict get $device name])"
            }
            set name [dict get $index $node]
            if {$name ni $columns} {
                lappend columns $name
            }
        }
    }
    return $columns
}

# largest difference of two columns and its sample, where an empty column is ground
proc measure::PairPeak {first second} {
    if {$first eq ""} {
        set first $second
        set second {}
    }
    if {$first eq ""} {
        return [list 0.0 0]
    }
    set best -1.0
    set at 0
    set index 0
    if {$second eq ""} {
        foreach a $first {
            if {abs($a) > $best} {
                set best [expr {abs($a)}]
                set at $index
            }
            incr index
        }
    } else {
        foreach a $first b $second {
            if {abs($a - $b) > $best} {
                set best [expr {abs($a - $b)}]
                set at $index
            }
            incr index
        }
    }
    return [list $best $at]
}

proc measure::Largest {devices table kind pairs} {
    set index [NodeIndex [lrange [dict keys $table] 1 end]]
    set times [times $table]
    set peaks [dict create]
    set best {}

    foreach device $devices {
        if {[dict get $device kind] ne $kind} {
            continue
        }
        set nodes [dict get $device nodes]
        foreach pair $pairs {
            lassign $pair one other
            set names [list [dict get $nodes $one] [dict get $nodes $other]]
            foreach node $names terminal $pair {
                if {$node ne "0" && ![dict exists $index $node]} {
                    error "no column for node $node ($terminal of [dict get $device name])"
                }
            }
            set key [lsort $names]
            if {![dict exists $peaks $key]} {
                set columns [lmap node $key {
                    expr {$node eq "0" ? "" : [dict get $table [dict get $index $node]]}
                }]
                dict set peaks $key [PairPeak {*}$columns]
            }
            lassign [dict get $peaks $key] value at
            if {$best eq "" || $value > [dict get $best value]} {
                set best [dict create value $value device [dict get $device name] \
                    terminals [join $pair -] time [lindex $times $at]]
            }
        }
    }
    if {$best eq ""} {
        error "no device of kind $kind to check"
    }
    return $best
}

proc measure::largest_gate_voltage {devices table} {
    return [Largest $devices $table mos {{g d} {g s} {g b}}]
}

proc measure::largest_cap_voltage {devices table} {
    return [Largest $devices $table mim {{c0 c1}}]
}

# figures for signoff

proc measure::report {name value {channel stdout}} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "figure name \"$name\" is not a plain word"
    }
    if {![string is double -strict $value] || [catch {expr {abs(double($value))}} magnitude]
            || $magnitude > 1.7976931348623157e308} {
        error "figure $name is not a finite number: \"$value\""
    }
    puts $channel [format "%s = %.6e" $name $value]
}

# least squares

# y = slope x + intercept
proc measure::fit_line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more points, not $n"
    }
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "a line through points of one abscissa"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# z = first x + second y + constant, or without the constant
proc measure::fit_plane {xs ys zs {constant 1}} {
    set rows {}
    foreach x $xs y $ys {
        lappend rows [expr {$constant ? [list $x $y 1.0] : [list $x $y]}]
    }
    set size [llength [lindex $rows 0]]
    if {[llength $rows] <= $size} {
        error "a fit of $size coefficients needs more than [llength $rows] points"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach row $rows z $zs {
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set normal($i,$size) [expr {$normal($i,$size) + [lindex $row $i] * $z}]
        }
    }
    # Gauss-Jordan with partial pivoting
    for {set i 0} {$i < $size} {incr i} {
        set pivot $i
        for {set k [expr {$i + 1}]} {$k < $size} {incr k} {
            if {abs($normal($k,$i)) > abs($normal($pivot,$i))} {
                set pivot $k
            }
        }
        if {abs($normal($pivot,$i)) < 1e-300} {
            error "the points do not fix a plane"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $normal($i,$j)
            set normal($i,$j) $normal($pivot,$j)
            set normal($pivot,$j) $swap
        }
        for {set k 0} {$k < $size} {incr k} {
            if {$k == $i} continue
            set factor [expr {$normal($k,$i) / $normal($i,$i)}]
            for {set j $i} {$j <= $size} {incr j} {
                set normal($k,$j) [expr {$normal($k,$j) - $factor * $normal($i,$j)}]
            }
        }
    }
    set coefficients {}
    for {set i 0} {$i < $size} {incr i} {
        lappend coefficients [expr {$normal($i,$size) / $normal($i,$i)}]
    }
    return $coefficients
}
