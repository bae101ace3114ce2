# capacitor driver of the boost rail, drawn by make layout from the project root

source layout/draw.tcl
begin cap_driver

# generated 5 V devices: strips every 0.79 um, guard ring centre lines as the generator draws them
set pitch 0.79
proc ring {nf} {expr {$nf * $::pitch / 2.0 + 0.67}}
proc strip {x nf k} {expr {$x + ($k - $nf / 2.0) * $::pitch}}

# via columns on the strips of one parity (0 even, 1 odd) between y1 and y2
proc columns {x nf parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        stack [strip $x $nf $k] [expr {($y1 + $y2) / 2.0}] m1 m2 0.26 [expr {$y2 - $y1}]
    }
}

# guard ring side tied to the strip next to it
proc tie {x y side} {
    set ring [expr {$x + $side * [ring 1]}]
    stack $ring $y li m1
    hwire m1 $y [expr {$x + $side * 0.395}] $ring 0.26
}

# devices, M6 is the same size as M2
set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5
device cap_driver_m1 $pmos {w 0.84 l 0.5 nf 1}
device cap_driver_m2 $nmos {w 0.84 l 0.5 nf 1}
device cap_driver_m3 $pmos {w 3.2 l 0.5 nf 1}
device cap_driver_m4 $nmos {w 1.1 l 0.5 nf 1}
device cap_driver_m5 $pmos {w 1.68 l 0.5 nf 1}
device cap_driver_m7 $pmos {w 9 l 0.5 nf 1}
device cap_driver_m8 $nmos {w 3.5 l 0.5 nf 1}
device cap_driver_m9 $pmos {w 10 l 0.5 nf 4}
device cap_driver_m10 $nmos {w 8 l 0.5 nf 8}

# floorplan: output stage on top under OUT, the two chains below it, inputs at the bottom.
# M8 and M10 share one isolated p-well whose deep n-well edge is 1.775 um outside their
# guard rings, as in the core. M9 abuts and M7 overlaps its n-well ring, and the chains'
# PMOS hang from it, so every n-well of the cell is one VDD well.
set width 25.5
set height 25.7
set x_n 12.9
set y_out 17.92
set x_8 [expr {$x_n + [ring 8] + [ring 1] + 0.6}]
set y_8 [expr {$y_out - 2.25}]
set dnwell_x1 [expr {$x_n - [ring 8] - 1.775}]
set dnwell_x2 [expr {$x_8 + [ring 1] + 1.775}]
set dnwell_y [expr {4.965 + 1.775}]
set x_p [expr {$dnwell_x1 - 0.55 - 2.725}]
set x_7 [expr {$dnwell_x2 + 0.55 + 1.51}]
set y_7 [expr {$y_out + 0.545}]
set y_top_p [expr {$y_out - $dnwell_y - 0.55}]
set y_n 2.3
set y_gate_low [expr {$y_out - 4.275}]
array set column {a 2.82 b 5.92 c 19.6}

load cap_driver -silent

# straps in metal 3, OUT above them
array set strap [list vss $y_n vdd [expr {$y_out - 3.6}] gndcp [expr {$y_out - 1.3}]]
hwire m3 $strap(vss) 0 $width 1.6
hwire m3 $strap(vdd) 0 $width 2.0
hwire m3 $strap(gndcp) 0 $width 2.0
set out_x1 [expr {$x_p - 2.4}]
set out_x2 [expr {$x_n + 3.4}]
rect m3 $out_x1 [expr {$y_out + 0.3}] $out_x2 $height

# output PMOS M9, every strip in metal 2 over its whole length
place cap_driver_m9 $x_p $y_out
columns $x_p 4 0 [expr {$y_out - 4.7}] [expr {$y_out + 4.7}]
columns $x_p 4 1 [expr {$y_out - 4.7}] [expr {$y_out + 4.7}]
for {set k 0} {$k <= 4} {incr k} {
    if {$k % 2} {set y [expr {$y_out + 2.7}]; set h 4.0} else {set y $strap(vdd); set h 1.4}
    stack [strip $x_p 4 $k] $y m2 m3 0.28 $h
}
foreach side {-1 1} {stack [expr {$x_p + $side * [ring 4]}] $strap(vdd) li m3}

# output NMOS M10
place cap_driver_m10 $x_n $y_out
columns $x_n 8 0 [expr {$y_out - 3.7}] [expr {$y_out + 3.7}]
columns $x_n 8 1 [expr {$y_out - 3.7}] [expr {$y_out + 3.7}]
for {set k 0} {$k <= 8} {incr k} {
    if {$k % 2} {set y [expr {$y_out + 2.2}]; set h 3.0} else {set y [expr {$strap(gndcp) + 0.1}]; set h 1.4}
    stack [strip $x_n 8 $k] $y m2 m3 0.28 $h
}
stack [expr {$x_n - [ring 8]}] $strap(gndcp) li m3

# M10 gates at both ends, joined over the right side of its guard ring
set net4_x [expr {$x_n + [ring 8]}]
foreach y [list $y_gate_low [expr {2 * $y_out - $y_gate_low}]] {
    hwire m1 $y [expr {$x_n - 3.0}] [expr {$net4_x + 0.15}] 0.23
    stack $net4_x $y m1 m2
}
vwire m2 $net4_x $y_gate_low [expr {2 * $y_out - $y_gate_low}] 0.3

# M8 in the same p-well, drain on the left
place cap_driver_m8 $x_8 $y_8
stack [expr {$x_8 + 0.395}] [expr {$y_out - 1.6}] m1 m3
tie $x_8 [expr {$y_out - 1.6}] 1

# deep n-well with its n-well ring and tap ring on VDD
box values [um $dnwell_x1] [um [expr {$y_out - $dnwell_y}]] [um $dnwell_x2] [um [expr {$y_out + $dnwell_y}]]
sky130::mvdeep_nwell_draw
set y_tie [expr {$y_out - 2.9}]
stack [expr {$dnwell_x1 - 0.03}] $strap(vdd) li m3
stack [expr {$dnwell_x2 + 0.03}] $y_tie li m3

# M7 right of the well, drain on the left
place cap_driver_m7 $x_7 $y_7
stack [expr {$x_7 + 0.395}] $y_tie m1 m3
tie $x_7 $y_tie 1

# net4 from the drains of M8 and M7
set y_net4 [expr {$y_out - 3.5}]
stack [expr {$x_8 - 0.395}] $y_net4 m1 m2
stack [expr {$x_7 - 0.395}] $y_net4 m1 m2
hwire m2 $y_net4 $net4_x [expr {$x_7 - 0.395}] 0.3

# gates of M8 and M7
hwire m1 $y_gate_low $x_8 $x_7 0.23

# inverters of the two chains: PMOS tops in line under the output stage, NMOS on the VSS strap.
# Sources on the left strips, drains on the right joined in metal 2, gates joined in metal 1.
proc inverter {x pmos w_p nmos w_n} {
    set y_p [expr {$::y_top_p - $w_p / 2.0 - 1.485}]
    set y_n $::y_n
    place $pmos $x $y_p
    place $nmos $x $y_n
    vwire m1 $x [expr {$y_n + $w_n / 2.0 + 0.275}] [expr {$y_p - $w_p / 2.0 - 0.32}] 0.23
    stack [expr {$x + 0.395}] $y_n m1 m2
    stack [expr {$x + 0.395}] $y_p m1 m2
    vwire m2 [expr {$x + 0.395}] $y_n $y_p 0.3
    stack [expr {$x - 0.395}] $y_n m1 m3
    tie $x $y_n -1
    stack [expr {$x - 0.395}] $y_p m1 m3
    tie $x $y_p -1
    vwire m3 [expr {$x - 0.395}] $y_p $::strap(vdd) 0.4
    return $y_p
}
inverter $column(a) cap_driver_m1 0.84 cap_driver_m2 0.84
set y_3 [inverter $column(b) cap_driver_m3 3.2 cap_driver_m4 1.1]
set y_5 [inverter $column(c) cap_driver_m5 1.68 cap_driver_m2 0.84]

# one n-well from the pull-up chain to M9
rect nwell [expr {$column(a) - 1.54}] [expr {$y_top_p - 3.81}] [expr {$dnwell_x1 - 0.5}] [expr {$y_out - 6.3}]

# net1 to the gates of M3 and M4
set y_net1 4.4
hwire m2 $y_net1 [expr {$column(a) + 0.395}] [expr {$column(b) - 0.05}] 0.3
stack [expr {$column(b) - 0.05}] $y_net1 m1 m2

# net2 up to the gates of M9
set y_gate_p [expr {$y_out - 5.32}]
hwire m1 $y_gate_p [expr {$x_p - 1.415}] [expr {$column(b) + 0.525}] 0.23
vwire m2 [expr {$column(b) + 0.395}] $y_3 $y_gate_p 0.3
stack [expr {$column(b) + 0.395}] $y_gate_p m1 m2

# net3 up to the gates of M8 and M7
vwire m2 [expr {$column(c) + 0.395}] $y_5 $y_gate_low 0.3
stack [expr {$column(c) + 0.395}] $y_gate_low m1 m2

# inputs from the bottom edge
foreach {name x} [list PU $column(a) PD $column(c)] {
    set y_pad [expr {$y_n - 0.695}]
    vwire m2 $x 0 $y_pad 0.3
    stack $x $y_pad m1 m2
    pin $name m2 $x 0.2
}

# ports
pin OUT m3 [expr {($out_x1 + $out_x2) / 2.0}] [expr {$height - 0.2}]
pin VDD m3 0.4 $strap(vdd)
pin GNDCP m3 0.4 $strap(gndcp)
pin VSS m3 0.4 $strap(vss)

save cap_driver
gds write cap_driver
quit -noprompt
