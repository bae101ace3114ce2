# phase generator of the boost rail, drawn by make layout from the project root

source layout/draw.tcl
begin phase_gen

# devices, one cell per size. Gate pads face the channel between the rows and stay in li,
# so that metal 1 can pass over them.
set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5

proc transistor {type w l} {
    return phase_gen_${type}[string map {. p} $w]_[string map {. p} $l]
}

foreach {type w l} {
    p 1 0.5   p 2.5 0.5   p 0.84 0.5   p 1.68 0.5   p 1.68 0.9   p 1.5 0.5   p 2 0.5   p 5 0.5
    n 3 0.5   n 1.5 0.5   n 0.84 0.5   n 0.84 0.9   n 2 0.5   n 1 0.5
} {
    if {$type eq "p"} {
        set pads {topc 0 botc 1}
    } else {
        set pads {topc 1 botc 0}
    }
    set params [concat [list w $w l $l nf 1 guard 0 viagate 0] $pads]
    device [transistor $type $w $l] [set ${type}mos] $params
}

# rows: N diffusions end at y = 0 and P diffusions start at p_bottom. Metal 2 tracks run
# between them, drain jogs just under the P gate pads.
proc row {bottom tracks} {
    set ::p_bottom $bottom
    set ::jog [expr {$bottom - 0.5}]
    array unset ::track
    array set ::track $tracks
}

# P over N with the gate pads joined in li. The generator centres a device on its bounding
# box, so its one gate pad moves the diffusion off the origin by 0.18 um (P) or 0.155 um (N).
proc gate {x l wp wn} {
    place [transistor p $wp $l] $x [expr {$::p_bottom + $wp / 2.0 - 0.18}]
    place [transistor n $wn $l] $x [expr {0.155 - $wn / 2.0}]
    vwire li $x 0.275 [expr {$::p_bottom - 0.32}] 0.17
}

proc strip {l} {expr {($l + 0.29) / 2.0}}

# every tap widens the track of its net to reach it
proc reach {net x} {
    if {![info exists ::span($net)]} {
        set ::span($net) [list $x $x]
    }
    lassign $::span($net) low high
    set ::span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc tracks {} {
    foreach net [array names ::span] {
        lassign $::span($net) low high
        hwire m2 $::track($net) [expr {$low - 0.2}] [expr {$high + 0.2}] 0.3
    }
    array unset ::span
}

# via1 stretched along the line, so that it clears strips 0.395 um to either side
proc via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# gate line onto its track
proc input {x net} {
    set y $::track($net)
    rect li [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    via $x $y
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    reach $net $x
}

# drain line onto its track
proc output {x net} {
    via $x $::track($net)
    reach $net $x
}

# P strip at xp down through the channel to the N strip at xn
proc drain {xp xn} {
    vwire m1 $xp $::jog [expr {$::p_bottom + 0.1}] 0.23
    if {$xp != $xn} {
        hwire m1 $::jog $xp $xn 0.23
    }
    vwire m1 $xn -0.1 $::jog 0.23
}

proc vdd {x w} {vwire m1 $x [expr {$::p_bottom + $w - 0.1}] $::vdd_rail 0.23}
proc vss {x w} {vwire m1 $x $::vss_rail [expr {0.1 - $w}] 0.23}

# output from a P strip straight up to the upper edge, where its pin goes
proc to_edge {x} {
    set y [expr {$::p_bottom + 0.5}]
    stack $x $y m1 m3
    vwire m3 $x $y $::upper_edge
    lappend ::outputs $x
}

# tap strip under its metal 1 rail
proc tap {diffusion contact y x1 x2} {
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    hwire m1 $y $x1 $x2 0.5
}

# gates, each from its first strip at x. The inverter drives from its left strip.
proc inverter {x l wp wn in out} {
    set s [strip $l]
    gate [expr {$x + $s}] $l $wp $wn
    drain $x $x
    vdd [expr {$x + 2 * $s}] $wp
    vss [expr {$x + 2 * $s}] $wn
    input [expr {$x + $s}] $in
    output $x $out
}

proc nand {x wp wn a b out} {
    gate [expr {$x + 0.395}] 0.5 $wp $wn
    gate [expr {$x + 1.185}] 0.5 $wp $wn
    vdd $x $wp
    vdd [expr {$x + 1.58}] $wp
    vss [expr {$x + 1.58}] $wn
    drain [expr {$x + 0.79}] $x
    input [expr {$x + 0.395}] $a
    input [expr {$x + 1.185}] $b
    output $x $out
}

# PU gate: four P in parallel over four N in series, the enables at the foot
proc pull_up {x a b} {
    foreach k {0 1 2 3} net [list $a $b enable_delayed enable] {
        gate [expr {$x + 0.395 + 0.79 * $k}] 0.5 1 3
        input [expr {$x + 0.395 + 0.79 * $k}] $net
    }
    foreach k {0 2 4} {
        vdd [expr {$x + 0.79 * $k}] 1
    }
    vss [expr {$x + 3.16}] 3
    drain [expr {$x + 0.79}] $x
    drain [expr {$x + 2.37}] $x
    to_edge [expr {$x + 2.37}]
}

# PD gate: the large and the small series pair of P sit on two diffusions, because devices
# of unequal width cannot share a strip. The N pairs in parallel are joined in metal 2.
proc pull_down {x a b} {
    set second [expr {$x + 2.38}]
    foreach gate_x [list [expr {$x + 0.395}] [expr {$x + 1.185}] \
            [expr {$second + 0.395}] [expr {$second + 1.185}]] \
            net [list $b $a enable enable_delayed] wp {2.5 2.5 0.84 0.84} {
        gate $gate_x 0.5 $wp 1.5
        input $gate_x $net
    }
    vdd $x 2.5
    vdd [expr {$second + 1.58}] 0.84
    vss [expr {$second + 0.79}] 1.5
    drain [expr {$x + 1.58}] [expr {$x + 0.79}]
    drain $second [expr {$x + 0.79}]
    foreach strip_x [list $x [expr {$x + 1.58}] $second [expr {$second + 1.58}]] {
        stack $strip_x -0.75 m1 m2
    }
    hwire m2 -0.75 $x [expr {$second + 1.58}] 0.3
    to_edge [expr {$x + 1.58}]
}

# half A, left of the centre line; half B is its mirror image. Taps a1 to a6 as in the
# schematic, gate is the output of the clock gate that starts the chain.
set vdd_rail 8.7
set vss_rail -3.7
set upper_edge 10.0
row 5.6 {enable 0.9 enable_delayed 1.5 a5 2.1 clock 2.1 a1 2.7 a2 3.3 a4 3.3
    a6 3.9 feedback 4.5 a3 4.5 gate 4.5}
set half_end -59.5
set inner -4.0
set clock_x 2.5

load phase_gen_half -silent

# PU and PD of driver 1A centred under x = -53.7, of driver 2A under x = -18.2
set outputs {}
pull_up -58.16 a1 a5
pull_down -53.2 a1 a5
inverter -47.44 0.9 1.68 0.84 a5 a6
inverter -44.45 0.9 1.68 0.84 a4 a5
inverter -41.46 0.5 1.68 0.84 a3 a4
inverter -38.87 0.5 1.68 0.84 a2 a3
inverter -36.28 0.5 1.68 0.84 a1 a2
inverter -33.69 0.5 1.68 0.84 gate a1
nand -31.10 1.5 1.5 clock feedback gate
pull_up -22.66 a2 a6
pull_down -17.70 a2 a6

# enables run on to the mirror half, a6 and the feedback to the crossing, the clock to its riser
foreach net {enable enable_delayed} {
    reach $net -0.2
}
foreach net {a6 feedback} {
    reach $net [expr {$inner - 0.2}]
}
reach clock -$clock_x
tracks

rect nwell $half_end [expr {$p_bottom - 0.7}] 0 [expr {$vdd_rail + 0.65}]
tap mvnsd mvnsc $vdd_rail [expr {$half_end + 0.4}] 0
tap mvpsd mvpsc $vss_rail $half_end 0

save phase_gen_half
array set main [array get track]
set main(vdd) $vdd_rail
set main(vss) $vss_rail

# front end on the centre line, 14 um under the halves: enable buffer and delay, clock gate
# and clock buffer
set front -14.0
set vdd_rail 8.8
set vss_rail -2.7
set front_end 13.8
row 3.2 {enable 0.9 clock_bar 1.5 enable_inverse 1.5 clock_in 2.1 clock 2.1
    enable_delayed 2.1 enable_bar 2.1}

load phase_gen_front -silent

inverter -8.5 0.5 5 2 enable enable_bar
# the clock buffer drives from its right strip, so its riser mirrors that of the clock gate
gate -3.605 0.5 2 1
drain -3.21 -3.21
vdd -4.0 2
vss -4.0 1
input -3.605 clock_bar
output -3.21 clock
nand 3.21 2 2 clock_in enable clock_bar
inverter 7.0 0.5 2 1 enable enable_inverse
inverter 9.59 0.5 2 1 enable_inverse enable_delayed

# risers: enable on the centre line, the clock phases at -clock_x and clock_x
set riser_x [list enable 0 clock -$clock_x clock_bar $clock_x clock_in 1.5 \
    enable_delayed 11.0 enable_bar -9.5]
foreach {net x} $riser_x {
    reach $net $x
}
tracks

rect nwell -$front_end [expr {$p_bottom - 0.7}] $front_end [expr {$vdd_rail + 0.65}]
tap mvnsd mvnsc $vdd_rail [expr {0.4 - $front_end}] [expr {$front_end - 0.4}]
tap mvpsd mvpsc $vss_rail -$front_end $front_end

save phase_gen_front
foreach {net y} [array get track] {
    set lower($net) [expr {$front + $y}]
}
set lower(vdd) [expr {$front + $vdd_rail}]
set lower(vss) [expr {$front + $vss_rail}]
set lower_edge [expr {$lower(vss) - 0.8}]

load phase_gen -silent
place phase_gen_half 0 0
place phase_gen_half 0 0 h
place phase_gen_front 0 $front

# feedback crossings: a6 of half A to the clock gate of half B in metal 2, b6 of half B to
# that of half A in metal 4, over equal lengths
set crossing 1.5
hwire m2 $main(a6) $inner $crossing 0.3
stack $crossing $main(a6) m2 m3
vwire m3 $crossing $main(a6) $main(feedback)
stack $crossing $main(feedback) m2 m3
hwire m2 $main(feedback) $crossing [expr {-$inner}] 0.3

stack [expr {-$inner}] $main(a6) m2 m4 0.5 0.5
hwire m4 $main(a6) [expr {-$crossing}] [expr {-$inner}] 0.4
stack [expr {-$crossing}] $main(a6) m3 m4
vwire m3 [expr {-$crossing}] $main(a6) $main(feedback)
stack [expr {-$crossing}] $main(feedback) m2 m3
hwire m2 $main(feedback) $inner [expr {-$crossing}] 0.3

# front end up to the halves: the clock to half A, its inverse to half B, both enables
foreach {net to} {clock clock clock_bar clock enable_delayed enable_delayed enable enable} {
    set x [dict get $riser_x $net]
    stack $x $lower($net) m2 m3
    vwire m3 $x $lower($net) $main($to)
    stack $x $main($to) m2 m3
}

# enable and clock in through the lower edge, enable inverse out
foreach {net name} {enable EN clock_in CLK enable_bar ENB} {
    set x [dict get $riser_x $net]
    stack $x $lower($net) m2 m3
    vwire m3 $x $lower_edge $lower($net)
    pin $name m3 $x [expr {$lower_edge + 0.2}]
}

# supplies of the front end up to the rails of the halves
foreach side {-1 1} {
    foreach {net x} {vdd 12.0 vss 13.5} {
        set x [expr {$side * $x}]
        stack $x $lower($net) m1 m3
        vwire m3 $x $lower($net) $main($net)
        stack $x $main($net) m1 m3
    }
}

# ports
pin VDD m1 0 $main(vdd)
pin VSS m1 0 $main(vss)
foreach name {PU1A PD1A PU2A PD2A} x $outputs {
    pin $name m3 $x [expr {$upper_edge - 0.2}]
    pin [string map {A B} $name] m3 [expr {-$x}] [expr {$upper_edge - 0.2}]
}

save phase_gen
gds write phase_gen
quit -noprompt
