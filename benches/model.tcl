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

proc average {file column from to} {
    global dir period
    measure::averaged_column [file join $dir $file] $column $period $from $to
}

# swing of the driver output P1A above GNDCP
proc drive_swing {file from to} {
    global dir
    set table [measure::read_table [file join $dir $file] {v(p1a)-v(gndcp)}]
    measure::swing [measure::times $table] [measure::column $table v(p1a)-v(gndcp)] $from $to
}

# mean of the two period averages either side of a period boundary
proc value_near {series time} {
    global period
    lassign $series times values
    measure::mean_between $times $values [expr {$time - $period}] [expr {$time + $period}]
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

# loop with VOUT held: hold-on release, limiter trip, arming window, amplitude steps
set values [simulate loop {v_release v_trip vclk_armed arm_window_us t_release}]
set v_release [dict get $values v_release]
set v_trip [dict get $values v_trip]
set vclk_armed [dict get $values vclk_armed]
set t_arm [expr {[dict get $values arm_window_us] * 1e-6}]
set amplitude [average loop.txt vclk 0.1e-6 4.2e-6]

set release [dict get $values t_release]
set held [measure::mean_between {*}$amplitude [expr {$release - 0.3e-6}] [expr {$release - 0.05e-6}]]
set tau_loop [expr {[measure::crossing_time {*}$amplitude [expr {$held + 0.632 * ($vclk_armed - $held)}] $release] - $release}]

set low [value_near $amplitude 1.65e-6]
set half_way [measure::crossing_time {*}$amplitude [expr {0.5 * ($low + $vclk_armed)}] 1.66e-6]
set t_recover [expr {max(0.0, $half_way - 1.66e-6 - $tau_loop * log(2))}]

set first [value_near $amplitude 1.5e-6]
set last [value_near $amplitude 1.6e-6]
if {$last >= $first} {
    error "the amplitude did not fall while the limiter held the gate ($first V, then $last V)"
}
set tau_drop [expr {0.1e-6 / log($first / $last)}]

set error_above [expr {$vset - 2.6}]
set error_below [expr {$vset - 2.4}]
set slope_above [expr {([value_near $amplitude 3.65e-6] - [value_near $amplitude 3.35e-6]) / 0.3e-6}]
set slope_below [expr {([value_near $amplitude 4.1e-6] - [value_near $amplitude 3.9e-6]) / 0.2e-6}]
set ki [expr {($slope_below - $slope_above) / ($error_below - $error_above)}]
set jump [expr {[value_near $amplitude 3.85e-6] - [value_near $amplitude 3.65e-6] - 0.5 * ($slope_above + $slope_below) * 0.2e-6}]
set kp [expr {$jump / ($error_below - $error_above)}]

# pump: full amplitude with the output held 2 V above VDD, then the armed amplitude
# with loads of 100 and 200 uA
set full [simulate core_full {iout_ua idd_ua}]
set vclk_full [drive_swing core_full.txt 0.6e-6 1.05e-6]

set values [simulate core {idd_light_ua idd_heavy_ua} [dict create vclk_armed $vclk_armed]]
set vclk_reduced [drive_swing core.txt 2.6e-6 3.05e-6]
set output [average core.txt v(vout)-v(vdd) 0.1e-6 3.1e-6]
set light [measure::mean_between {*}$output 1.4e-6 1.6e-6]
set heavy [measure::mean_between {*}$output 2.9e-6 3.1e-6]
set rout [expr {($light - $heavy) / 100e-6}]
set ctot [expr {([measure::crossing_time {*}$output [expr {$light - 0.632 * ($light - $heavy)}] 1.65e-6] - 1.65e-6) / $rout}]
set open_full [expr {2.0 + [dict get $full iout_ua] * 1e-6 * $rout}]
set open_reduced [expr {$light + 100e-6 * $rout}]
set coupling [expr {0.5 * ($open_full - $open_reduced) / ($vclk_full - $vclk_reduced)}]
set vd [expr {2 * $coupling * $vclk_full - $open_full}]

# supply current: a share of the pump's output current and a charge per period that follows the amplitude
set current_gain [expr {([dict get $values idd_heavy_ua] - [dict get $values idd_light_ua]) / 100.0}]
set charge_current [expr {([dict get $full idd_ua] - [dict get $full iout_ua] * $current_gain) * 1e-6 / $vclk_full}]

# the model's start-up
set parameters [dict create VDD $env(SIGNOFF_VDD) VCLK_FULL $vclk_full ROUT $rout COUPLING $coupling VD $vd \
    CTOT $ctot ISENSE $isense RATIO $ratio V_RELEASE $v_release T_ARM $t_arm V_TRIP $v_trip \
    VCLK_ARMED $vclk_armed TAU_LOOP $tau_loop TAU_DROP $tau_drop T_RECOVER $t_recover KP $kp KI $ki IDD_GAIN $current_gain IDD_PER_VOLT $charge_current]
set record [open [file join $dir parameters.txt] w]
dict for {name value} $parameters {
    puts $record "$name $value"
}
close $record
model::run startup_tb $parameters $dir
set model [average model_startup.txt vdiff 0.2e-6 5.95e-6]
set model_time [measure::settling_time {*}$model 2.5 0.3 0.2e-6]

# the transistors' start-up
simulate startup {}
set transistors [average startup.txt v(vout)-v(vdd) 0.2e-6 5.95e-6]
set transistor_time [measure::settling_time {*}$transistors 2.5 0.3 0.2e-6]

measure::report vclk_full_v $vclk_full
measure::report rout_kohm [expr {$rout * 1e-3}]
measure::report coupling $coupling
measure::report vd_v $vd
measure::report ctot_pf [expr {$ctot * 1e12}]
measure::report isense_ua [expr {$isense * 1e6}]
measure::report v_release_v $v_release
measure::report v_trip_v $v_trip
measure::report vclk_armed_v $vclk_armed
measure::report tau_loop_ns [expr {$tau_loop * 1e9}]
measure::report tau_drop_ns [expr {$tau_drop * 1e9}]
measure::report t_recover_ns [expr {$t_recover * 1e9}]
measure::report kp $kp
measure::report ki_per_us [expr {$ki * 1e-6}]
measure::report idd_gain $current_gain
measure::report idd_per_volt_ua [expr {$charge_current * 1e6}]
measure::report model_startup_us [expr {$model_time * 1e6}]
measure::report transistor_startup_us [expr {$transistor_time * 1e6}]
measure::report startup_error_pct [expr {100.0 * abs($model_time - $transistor_time) / $transistor_time}]
