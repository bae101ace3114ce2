# model: block runs for the real-number model's parameters, the model's start-up
# against one transistor start-up, and their disagreement in percent

source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. model run.tcl]

set root [pwd]
set decks [file join $root benches model]
set dir $env(SIGNOFF_DIR)
set period 50e-9

# ngspice runs

proc simulate {name figures {parameters {}}} {
    global root decks dir env
    set channel [open [file join $decks $name.sp]]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel

    set deck [open [file join $dir $name.sp] w]
    puts $deck "* model: $name at $env(SIGNOFF_CORNER)"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include [file join $root spice rail.spice]"
    dict for {key value} $parameters {
        puts $deck ".param $key=$value"
    }
    puts $deck [join $body \n]
    close $deck

    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $name.sp >& $log} message]} {
        error "ngspice failed on $name (see $log): $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^.*(error|aborted|singular|timestep too small).*$} $text line]} {
        error "ngspice run $name: $line"
    }

    set values {}
    foreach line [split $text \n] {
        if {[regexp "^(\[a-z_\]+) = ($measure::number)\$" $line -> key value]} {
            dict set values $key $value
        }
    }
    foreach key $figures {
        if {![dict exists $values $key]} {
            error "ngspice run $name printed no $key"
        }
    }
    return $values
}

# period averages of one column: {times} {values}
proc average {file column from to} {
    global dir period
    measure::averaged_column [file join $dir $file] $column $period $from $to
}

# mean of a column over a window of whole periods
proc window_mean {table column from to} {
    global period
    set averages [measure::period_average [measure::times $table] [measure::column $table $column] $period $from $to]
    set sum 0.0
    foreach pair $averages {
        set sum [expr {$sum + [lindex $pair 1]}]
    }
    return [expr {$sum / [llength $averages]}]
}

# mean of the two period averages either side of a time
proc value_near {series time} {
    global period
    lassign $series times values
    measure::mean_between $times $values [expr {$time - $period}] [expr {$time + $period}]
}

# line through the period averages of a series inside a window
proc fit_window {series from to} {
    set xs {}
    set ys {}
    foreach time [lindex $series 0] value [lindex $series 1] {
        if {$time > $from && $time < $to} {
            lappend xs $time
            lappend ys $value
        }
    }
    measure::fit_line $xs $ys
}

proc require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

set spiceinit [open [file join $dir .spiceinit] w]
puts $spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $spiceinit
set env(SPICE_USERINIT_DIR) $dir
cd $dir

# rail's own draw from VOUT and the set point's ratio
set values [simulate output {isense_ua ratio}]
set isense [expr {[dict get $values isense_ua] * 1e-6}]
set ratio [dict get $values ratio]
set vset [expr {1.25 * $ratio}]

# VOUT with EN low
set v_off [dict get [simulate off {v_off}] v_off]

# pump near its open-circuit output: VOUT - VDD at 5 uA for three levels of GNDCP held by a
# source, a line of slope 2a against the amplitude
set start 0.1e-6
set open_levels {1.7 2.1 2.5}
set open_segment 2e-6
set open_parameters [dict create start $start segment $open_segment]
foreach level $open_levels index {1 2 3} {
    dict set open_parameters a$index $level
}
simulate open {} $open_parameters
set output [average open.txt v(vout)-v(vdd) $start [expr {$start + 3 * $open_segment}]]
set open_outputs {}
set k 1
foreach level $open_levels {
    set end [expr {$start + $k * $open_segment}]
    lappend open_outputs [measure::mean_between {*}$output [expr {$end - 0.4e-6}] $end]
    incr k
}
lassign [measure::fit_line $open_levels $open_outputs] open_slope open_intercept
set coupling [expr {0.5 * $open_slope}]
require {$coupling > 0.5 && $coupling < 1.0} "coupling a = $coupling is not that of a pump stage (0.5 to 1)"

# pump with the rail's GNDCP: four levels, VOUT held low, then near its set point, at each
set levels {1.6 1.8 2.0 2.2}
set segment 0.4e-6
set pump_parameters [dict create start $start segment $segment low 0 high 2.4]
foreach level $levels index {1 2 3 4} {
    dict set pump_parameters a$index $level
}
simulate pump {} $pump_parameters
set table [measure::read_table [file join $dir pump.txt] {i(vout) i(vdd) v(vdd)-v(gndcp)}]
set low_amplitudes {}
set low_currents {}
set amplitudes {}
set currents {}
set supply {}
for {set k 0} {$k < 2 * [llength $levels]} {incr k} {
    set from [expr {$start + ($k + 0.5) * $segment}]
    set to [expr {$start + ($k + 1) * $segment}]
    set amplitude [window_mean $table v(vdd)-v(gndcp) $from $to]
    set current [window_mean $table i(vout) $from $to]
    lappend amplitudes $amplitude
    lappend currents $current
    lappend supply [expr {-[window_mean $table i(vdd) $from $to]}]
    if {$k % 2 == 0} {
        lappend low_amplitudes $amplitude
        lappend low_currents $current
    }
}

# with VOUT low the first switches limit the current, which grows from an amplitude of VCLK_ON
lassign [measure::fit_line $low_amplitudes $low_currents] charge_gain intercept
require {$charge_gain > 0} "the pump's current with VOUT low does not grow with the amplitude"
set vclk_on [expr {-$intercept / $charge_gain}]

# supply current: a share of the pump's output current and a charge per period that follows the amplitude
lassign [measure::fit_plane $currents $amplitudes $supply 0] current_gain charge_current

# load steps: 20 to 250 uA while the pump is at its limit, whose change of slope gives the
# capacitance VOUT charges, then 5 to 75 uA near the set point for Rout, with the change of
# the amplitude taken out
simulate load {} [dict create amplitude 1.8]
set output [average load.txt v(vout)-v(vdd) $start 4e-6]
set amplitude [average load.txt v(vdd)-v(gndcp) $start 4e-6]
lassign [fit_window $output 0.15e-6 0.29e-6] before
lassign [fit_window $output 0.35e-6 0.59e-6] after
set ctot [expr {230e-6 / ($before - $after)}]
require {$ctot > 0} "VOUT did not slow down when the load rose"

set light [measure::mean_between {*}$output 2.1e-6 2.5e-6]
set heavy [measure::mean_between {*}$output 3.6e-6 4e-6]
set sag [expr {[measure::mean_between {*}$amplitude 3.6e-6 4e-6] - [measure::mean_between {*}$amplitude 2.1e-6 2.5e-6]}]
set rout [expr {($light - $heavy + 2.0 * $coupling * $sag) / 70e-6}]
require {$rout > 0} "VOUT did not fall when the load rose"
set vd [expr {-$open_intercept - 5e-6 * $rout}]
require {$vd > 0.1 && $vd < 0.8} "VD = $vd V is not a switch drop (0.1 to 0.8 V)"

# Miller branch: a change of the gate current steps the amplitude by Rz times the change and
# changes its slope by the change over the capacitance; their ratio is TZ
simulate miller {} {}
set amplitude [average miller.txt v(vdd)-v(gndcp) 0 1e-6]
set reversal 0.5e-6
lassign [fit_window $amplitude 0.2e-6 $reversal] rising rising_at_zero
lassign [fit_window $amplitude 0.65e-6 1e-6] falling falling_at_zero
require {$rising > $falling} "the amplitude did not turn when the gate current reversed"
set jump [expr {$falling_at_zero - $rising_at_zero + ($falling - $rising) * $reversal}]
set tz [expr {$jump / ($falling - $rising)}]
require {$tz > 0} "the amplitude did not step down when the gate current reversed"

# the ceiling's sink grows e-fold every CEILING_WIDTH of amplitude; the clock's ripple moves
# the levels at which it balances a current in the rail, not that width
set values [simulate sink {low_v high_v}]
set ceiling_width [expr {([dict get $values high_v] - [dict get $values low_v]) / log(4.0)}]
require {$ceiling_width > 0} "the ceiling's sink does not grow with the amplitude"

# rail with VOUT held: the hold-on's ramp and release, the ceilings, deficit, arming window,
# the loop's integration and slew
set values [simulate loop {t_release v_release v_return v_deficit arm_window_us}]
set v_release [dict get $values v_release]
set v_return [dict get $values v_return]
require {$v_return < $v_release} "the hold-on returns above its release"
set v_deficit [dict get $values v_deficit]
set t_arm [expr {[dict get $values arm_window_us] * 1e-6}]
set amplitude [average loop.txt v(vdd)-v(xrail.gndcp) 0 13.1e-6]
set enable 0.1e-6

# the hold-on's ramp, a line through the amplitude from 0.1 to 0.5 V above where the pump
# starts to take charge, and the level at which the ceiling holds it with VOUT low
set vclk_held [measure::mean_between {*}$amplitude 1.2e-6 1.55e-6]
require {$vclk_on + 0.5 < $vclk_held} "the held amplitude $vclk_held V is within 0.5 V of the pump's threshold $vclk_on V"
set t_top [measure::crossing_time {*}$amplitude [expr {$vclk_on + 0.5}] $enable]
set ramp_times {}
set ramp_values {}
foreach time [lindex $amplitude 0] value [lindex $amplitude 1] {
    if {$time > $enable && $time <= $t_top + $period && $value >= $vclk_on + 0.1 && $value <= $vclk_on + 0.5} {
        lappend ramp_times $time
        lappend ramp_values $value
    }
}
lassign [measure::fit_line $ramp_times $ramp_values] slope_hold intercept
require {$slope_hold > 0} "the hold-on did not ramp the amplitude"
set t_hold [expr {-$intercept / $slope_hold - $enable}]

set error_above [expr {$vset - 2.6}]
set error_below [expr {$vset - 2.4}]
set slope_above [expr {([value_near $amplitude 7.45e-6] - [value_near $amplitude 7.2e-6]) / 0.25e-6}]
set slope_below [expr {([value_near $amplitude 7.95e-6] - [value_near $amplitude 7.7e-6]) / 0.25e-6}]
set ki [expr {($slope_below - $slope_above) / ($error_below - $error_above)}]
require {$ki > 0} "the loop integrates the wrong way"

# back in deficit the amplifier drives the gate with its full current; ARM follows the deficit
# some 0.6 us late, which leaves the amplitude free to rise through this window
lassign [fit_window $amplitude 9.05e-6 9.4e-6] slew
require {$slew > 0} "the amplitude did not rise with VOUT held in deficit"

# the ceiling with the amplifier driving the gate, 0.1 V below the set point while ARM is
# still high, as at the end of a start-up
set vclk_ceiling [measure::mean_between {*}$amplitude 4.4e-6 4.9e-6]
set ceiling_drive [expr {min($ki * ($vset - 2.4), $slew)}]

# the model's start-up
set parameters [dict create VDD $env(SIGNOFF_VDD) ROUT $rout COUPLING $coupling VD $vd CTOT $ctot \
    CHARGE_GAIN $charge_gain VCLK_ON $vclk_on ISENSE $isense RATIO $ratio \
    T_HOLD $t_hold SLOPE_HOLD $slope_hold VCLK_HELD $vclk_held V_RELEASE $v_release V_RETURN $v_return VCLK_CEILING $vclk_ceiling \
    CEILING_WIDTH $ceiling_width CEILING_DRIVE $ceiling_drive V_DEFICIT $v_deficit T_ARM $t_arm TZ $tz KI $ki SLEW $slew V_OFF $v_off IDD_GAIN $current_gain IDD_PER_VOLT $charge_current]
set record [open [file join $dir parameters.txt] w]
dict for {name value} $parameters {
    puts $record "$name $value"
}
close $record
model::run startup_tb $parameters $dir
set model [average model_startup.txt vdiff 0.2e-6 5.95e-6]
set model_time [measure::settling_time {*}$model 2.5 0.3 0.2e-6]

# the transistors' start-up. A rail that is still out of the window at the end of the run is
# given the run's length, which bounds the error from below.
simulate startup {}
set transistors [average startup.txt v(vout)-v(vdd) 0.2e-6 5.95e-6]
set started 1
if {[catch {measure::settling_time {*}$transistors 2.5 0.3 0.2e-6} transistor_time]} {
    if {![string match "never settles*" $transistor_time]} {
        error $transistor_time
    }
    set started 0
    set transistor_time [expr {[lindex $transistors 0 end] - 0.2e-6}]
}

measure::report rout_kohm [expr {$rout * 1e-3}]
measure::report coupling $coupling
measure::report vd_v $vd
measure::report ctot_pf [expr {$ctot * 1e12}]
measure::report charge_gain_ua_per_v [expr {$charge_gain * 1e6}]
measure::report vclk_on_v $vclk_on
measure::report isense_ua [expr {$isense * 1e6}]
measure::report ratio $ratio
measure::report t_hold_ns [expr {$t_hold * 1e9}]
measure::report slope_hold_v_per_us [expr {$slope_hold * 1e-6}]
measure::report vclk_held_v $vclk_held
measure::report v_release_v $v_release
measure::report v_return_v $v_return
measure::report vclk_ceiling_v $vclk_ceiling
measure::report ceiling_width_mv [expr {$ceiling_width * 1e3}]
measure::report ceiling_drive_v_per_us [expr {$ceiling_drive * 1e-6}]
measure::report v_deficit_v $v_deficit
measure::report t_arm_us [expr {$t_arm * 1e6}]
measure::report tz_ns [expr {$tz * 1e9}]
measure::report ki_per_us [expr {$ki * 1e-6}]
measure::report slew_v_per_us [expr {$slew * 1e-6}]
measure::report v_off_v $v_off
measure::report idd_gain $current_gain
measure::report idd_per_volt_ua [expr {$charge_current * 1e6}]
measure::report model_startup_us [expr {$model_time * 1e6}]
measure::report transistor_startup_us [expr {$transistor_time * 1e6}]
measure::report transistor_started $started
measure::report startup_error_pct [expr {100.0 * abs($model_time - $transistor_time) / $transistor_time}]
