# pump core of the boost rail, drawn by make layout from the project root

source layout/draw.tcl
begin pump_core

# generated 5 V devices: strips every 0.79 um, guard ring centre lines as the generator draws them
set pitch 0.79
proc ring {nf} {expr {$nf * $::pitch / 2.0 + 0.67}}
set ring_y 3.465

# metal 2 straps across the strips: even strips (sources) at ys, odd strips (drains) at yd
proc straps {x y nf ys yd} {
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + ($k - $nf / 2.0) * $::pitch}]
        stack $strip [expr {$y + ($k % 2 ? $yd : $ys)}] m1 m2
    }
}

# from a strap or gate pad down a metal 3 line to its track
proc drop {x y net {from m2}} {
    stack $x $y $from m3
    vwire m3 $x $::track($net) $y
    stack $x $::track($net) m2 m3
}

# bottom gate pads joined in metal 1
proc gates {x y nf pad} {
    set reach [expr {($nf - 1) * $::pitch / 2.0 + 0.23}]
    hwire m1 [expr {$y - $pad}] [expr {$x - $reach}] [expr {$x + $reach}] 0.23
}

# deep n-well with its n-well ring and tap ring around an NMOS, 0.6 um clear of the
# p-well guard ring. Returns the x offset of the tap ring.
proc island {x y nf} {
    set half_x [expr {[ring $nf] + 1.775}]
    set half_y [expr {$::ring_y + 1.775}]
    box values [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]] \
        [um [expr {$x + $half_x}]] [um [expr {$y + $half_y}]]
    sky130::mvdeep_nwell_draw
    return [expr {$half_x + 0.03}]
}

# strap tied to the p-well guard ring and to the deep n-well tap ring on both sides
proc tied_strap {x y nf tap} {
    hwire m2 $y [expr {$x - $tap}] [expr {$x + $tap}]
    foreach dx [list -$tap -[ring $nf] [ring $nf] $tap] {
        stack [expr {$x + $dx}] $y li m2
    }
}

# devices
set mim sky130_fd_pr__cap_mim_m3_1
set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5
device pump_core_cp $mim {w 31.6 l 31.6 nx 1 ny 4}
device pump_core_cw $mim {w 10 l 10}
device pump_core_mn $nmos {w 5 l 0.5 nf 2}
device pump_core_md $nmos {w 5 l 0.5 nf 4}
device pump_core_mp $pmos {w 5 l 0.5 nf 6}
device pump_core_mw $pmos {w 1 l 0.5 nf 1}

# floorplan of chain A, left of the centre line x = 0. The deep n-wells are 6.5 um apart
# (dnwell.3 asks 6.3) and the PMOS n-well is 4.7 um from the diode's deep n-well (nwell.7 asks 4.5).
set column_c1 -53.69
set column_c2 -18.23
set cap_top 132.8
set row 153.0
set x_mn -62.0
set x_md -48.24
set x_mw1 -37.96
set x_mp -33.105
set x_mw2 -28.25
set x_cw -19.27

# metal 2 tracks between capacitors and switches. Node and gate tracks stop short of
# the centre line, where the two chains cross over.
array set track {vout 135.0 n2 137.0 g2 139.0 n1 141.0 g1 143.0 vdd 145.0}
set inner -4.0

load pump_core_chain -silent

# pump capacitors, top plate stubs up to the tracks
foreach x [list $column_c1 $column_c2] {
    place pump_core_cp $x [expr {$cap_top / 2}]
    rect m3 [expr {$x - 2}] -4.0 [expr {$x + 2}] 1.0
}
vwire m4 $column_c1 [expr {$cap_top - 0.5}] [expr {$track(n1) + 0.5}] 3.0
vwire m4 $column_c2 [expr {$cap_top - 0.5}] [expr {$track(n2) + 0.5}] 3.0

# first switch: drain node 1, gate node 1 of the other chain, p-well and deep n-well on VDD
place pump_core_mn $x_mn $row
set tap [island $x_mn $row 2]
straps $x_mn $row 2 1 -1
tied_strap $x_mn [expr {$row + 1}] 2 $tap
hwire m2 [expr {$row - 1}] [expr {$x_mn - 0.2}] [expr {$x_mn + 0.6}]
gates $x_mn $row 2 2.775
hwire m1 [expr {$row - 2.775}] $x_mn [expr {$x_mn + 1.3}] 0.23
drop [expr {$x_mn - 2.4}] [expr {$row + 1}] vdd
drop [expr {$x_mn + 0.4}] [expr {$row - 1}] n1
drop [expr {$x_mn + 1.2}] [expr {$row - 2.775}] g1 m1

# diode switch: gate, drain, p-well and deep n-well on node 1, source node 2
place pump_core_md $x_md $row
set tap [island $x_md $row 4]
straps $x_md $row 4 1 -1
tied_strap $x_md [expr {$row - 1}] 4 $tap
hwire m2 [expr {$row + 1}] [expr {$x_md - 1.7}] [expr {$x_md + 1.7}]
gates $x_md $row 4 2.775
stack [expr {$x_md + 0.395}] [expr {$row - 2.775}] m1 m2
vwire m2 [expr {$x_md + 0.395}] [expr {$row - 2.775}] [expr {$row - 1}] 0.26
drop [expr {$x_md - 1.0}] [expr {$row + 1}] n2
drop [expr {$x_md + 1.0}] [expr {$row - 1}] n1

# last switch with its bulk switches, all in one n-well on W
place pump_core_mp $x_mp $row
place pump_core_mw $x_mw1 [expr {$row + 1}]
place pump_core_mw $x_mw2 [expr {$row - 1}]
straps $x_mp $row 6 1 -1
stack [expr {$x_mw1 + 0.395}] [expr {$row + 1}] m1 m2
stack [expr {$x_mw2 - 0.395}] [expr {$row - 1}] m1 m2
hwire m2 [expr {$row + 1}] [expr {$x_mw1 + 0.395}] [expr {$x_mw2 + 0.2}]
hwire m2 [expr {$row - 1}] [expr {$x_mw1 - 0.2}] [expr {$x_mw2 - 0.395}]
gates $x_mp $row 6 2.82
stack $x_mw1 [expr {$row + 0.18}] m1 m2
vwire m2 $x_mw1 [expr {$row - 1}] [expr {$row + 0.18}] 0.26
stack $x_mw2 [expr {$row - 0.18}] m1 m2
vwire m2 $x_mw2 [expr {$row - 0.18}] [expr {$row + 1}] 0.26
drop [expr {$x_mp - 1.185}] [expr {$row + 1}] n2
drop [expr {$x_mp + 1.975}] [expr {$row - 1}] vout
drop [expr {$x_mp + 0.395}] [expr {$row - 2.82}] g2 m1

# W joins the outer strips of the bulk switches and all three guard rings
foreach {x y side} [list $x_mw1 [expr {$row + 1}] -1 $x_mw2 [expr {$row - 1}] 1] {
    hwire m1 $y [expr {$x + $side * 0.28}] [expr {$x + $side * [ring 1]}] 0.26
    stack [expr {$x + $side * [ring 1]}] $y li m1
}
hwire li [expr {$row + 2}] [expr {$x_mw1 + [ring 1]}] [expr {$x_mp - [ring 6]}] 0.17
hwire li [expr {$row - 2}] [expr {$x_mp + [ring 6]}] [expr {$x_mw2 - [ring 1]}] 0.17

# well hold capacitor: top plate to W, bottom plate to VOUT
place pump_core_cw $x_cw $row
set w_tap [expr {$x_mw2 + [ring 1]}]
stack $w_tap [expr {$row - 1}] m1 m4 0.5 0.5
hwire m4 [expr {$row - 1}] [expr {$w_tap - 0.3}] [expr {$x_cw - 5.0}] 0.8
vwire m3 [expr {$x_cw + 5.0}] $track(vout) [expr {$row - 5.0}] 1.0
stack [expr {$x_cw + 5.0}] $track(vout) m2 m3 0.6

# tracks, VDD and VOUT run on to the centre line and join chain B
foreach {net from to} [list vout [expr {$x_mp + 1.5}] 0 n2 [expr {$x_md - 1.4}] $inner \
        g2 $x_mp $inner n1 $x_mn $inner g1 [expr {$x_mn + 0.8}] $inner \
        vdd [expr {$x_mn - 2.8}] 0] {
    hwire m2 $track($net) $from $to 0.8
}
save pump_core_chain

# core: chain B is chain A mirrored about the centre line
load pump_core -silent
place pump_core_chain 0 0
place pump_core_chain 0 0 h

# pump capacitor top plates onto node 1 and node 2
stack $column_c1 $track(n1) m2 m4 2.4 0.5
stack $column_c2 $track(n2) m2 m4 2.4 0.5
stack [expr {-$column_c1}] $track(n1) m2 m4 2.4 0.5
stack [expr {-$column_c2}] $track(n2) m2 m4 2.4 0.5

# node 1 and node 2 of each chain to the gates of the other. The two crossings cannot
# mirror each other, so chain A crosses in metal 2 and chain B in metal 4, over equal lengths.
foreach {node gate jog} {n1 g1 1.5 n2 g2 2.5} {
    hwire m2 $track($node) $inner $jog 0.8
    stack $jog $track($node) m2 m3
    vwire m3 $jog $track($node) $track($gate)
    stack $jog $track($gate) m2 m3
    hwire m2 $track($gate) $jog [expr {-$inner}] 0.8

    stack [expr {-$inner}] $track($node) m2 m4 0.5 0.5
    hwire m4 $track($node) [expr {-$jog}] [expr {-$inner}] 0.8
    stack [expr {-$jog}] $track($node) m3 m4
    vwire m3 [expr {-$jog}] $track($node) $track($gate)
    stack [expr {-$jog}] $track($gate) m2 m3
    hwire m2 $track($gate) $inner [expr {-$jog}] 0.8
}

# substrate ring on VSS
box values [um -73] [um -2] [um 73] [um 162]
sky130::subconn_guard_draw
stack 0 -2 li m1 1.0

# ports
pin VDD m2 0 $track(vdd)
pin VOUT m2 0 $track(vout)
pin VSS m1 0 -2
pin P1A m3 $column_c1 -3.5
pin P2A m3 $column_c2 -3.5
pin P1B m3 [expr {-$column_c1}] -3.5
pin P2B m3 [expr {-$column_c2}] -3.5
pin N1A m2 -10 $track(n1)
pin N1B m2 10 $track(n1)

save pump_core
gds write pump_core
quit -noprompt
