# sense divider of the boost rail, drawn by make layout from the project root

# Each 125 kOhm unit is three 128 um segments in series, so the column stays within the
# core's height. Magic extracts a segment at the generator's l, and netgen merges three into
# the schematic's L = 384.

source layout/draw.tcl
begin sense_pair

set pmos sky130_fd_pr__pfet_g5v0d10v5
set len 128
device sense_pair_res sky130_fd_pr__res_high_po_0p69 [list w 1 l $len nx 24]
device sense_pair_msw $pmos {w 2 l 0.5 nf 1}
device sense_pair_mdum $pmos {w 2 l 0.5 nf 2}

load sense_pair -silent

# resistor array, centred at (ax, ay): segment i at x = ax + (i - 11.5) pitch, head pads of
# metal 1 centred head_y above and below, p+ guard ring (VSS) at ring_x and ring_y
set ax 19.2
set ay 67.4
set pitch 1.48
set head_y [expr {$len / 2.0 + 0.9975}]
set ring_x 18.085
set ring_y [expr {$len / 2.0 + 2.645}]
proc sx {i} {expr {$::ax + ($i - 11.5) * $::pitch}}
proc head {i side} {expr {$::ay + $side * $::head_y}}
place sense_pair_res $ax $ay

# units in the order D S R S S R S D, so Rsense and Rref share a centroid.
# segments: dummies 0-2 and 21-23, S1 3-5, R1 6-8, S2 9-11, S3 12-14, R2 15-17, S4 18-20.
# Rsense: VOUT, 3 down, 4 up, 5 down, over to 9 up, 10 down, 11 up, 12 down, 13 up, 14 down,
# over to 20 up, 19 down, 18 up, net4. Rref: net5, 8 down, 7 up, 6 down, over to 17 up,
# 16 down, 15 up, REFN.
proc link {i side} {
    rect m1 [sx $i] [expr {[head $i $side] - 0.5}] [sx [expr {$i + 1}]] [expr {[head $i $side] + 0.5}]
}
foreach i {4 6 9 11 13 16 19} {link $i 1}
foreach i {3 7 10 12 15 18} {link $i -1}

# dummy units: every head on the guard ring
foreach side {1 -1} {
    foreach i {0 1 21 22} {link $i $side}
    hwire m1 [head 0 $side] [expr {$ax - $ring_x}] [sx 0]
    hwire m1 [head 23 $side] [sx 23] [expr {$ax + $ring_x}]
    stack [expr {$ax - $ring_x}] [head 0 $side] li m1
    stack [expr {$ax + $ring_x}] [head 23 $side] li m1
}

# crossings under the array: a metal 1 stub from each head down to its metal 2 track
proc cross {from to y} {
    foreach i [list $from $to] {
        vwire m1 [sx $i] $y [head $i -1]
        stack [sx $i] $y m1 m2
    }
    hwire m2 $y [sx $from] [sx $to]
}
set bottom_1 [expr {$ay - 68.0}]
set bottom_2 [expr {$ay - 69.0}]
cross 5 9 $bottom_1
cross 14 20 $bottom_1
cross 6 17 $bottom_2

# ends of both strings above the array, metal 1 stubs up to metal 2 tracks
set top_1 [expr {$ay + 67.6}]
set top_2 [expr {$ay + 68.6}]
foreach {i y} [list 3 $top_1 15 $top_1 8 $top_2 18 $top_2] {
    vwire m1 [sx $i] [head $i 1] $y
    stack [sx $i] $y m1 m2
}

# switch row: MDUM (strips X net5 X, n-well on X), MSW (strips X net4, n-well on net4),
# n-wells 2.5 um apart (hvnwell.8 asks 2.0)
set row [expr {$ay + 72.5}]
set x_dum [expr {$ax - 1.0}]
set x_sw [expr {$ax + 5.0}]
place sense_pair_mdum $x_dum $row
place sense_pair_msw $x_sw $row

# X: both outer strips of MDUM and the drain of MSW, out to the right edge
set x_right [expr {$ax + 19.2}]
set x_left [expr {$ax - 19.2}]
foreach x [list [expr {$x_dum - 0.79}] [expr {$x_dum + 0.79}] [expr {$x_sw - 0.395}]] {
    stack $x [expr {$row + 0.5}] m1 m2
}
hwire m2 [expr {$row + 0.5}] [expr {$x_dum - 0.79}] $x_right
# MDUM's tap ring on X, MSW's on its source net4
hwire m1 $row [expr {$x_dum + 0.79}] [expr {$x_dum + 1.46}] 0.26
stack [expr {$x_dum + 1.46}] $row li m1
hwire m1 $row [expr {$x_sw + 0.395}] [expr {$x_sw + 1.065}] 0.26
stack [expr {$x_sw + 1.065}] $row li m1

# net5: MDUM's centre strip to the head of segment 8; net4: MSW's source to segment 18
stack $x_dum [expr {$row - 0.5}] m1 m2
vwire m2 $x_dum $top_2 [expr {$row - 0.5}]
hwire m2 $top_2 [sx 8] $x_dum
stack [expr {$x_sw + 0.395}] [expr {$row - 0.5}] m1 m2
vwire m2 [expr {$x_sw + 0.395}] $top_2 [expr {$row - 0.5}]
hwire m2 $top_2 [expr {$x_sw + 0.395}] [sx 18]

# MDUM's two bottom gate pads joined and down to the guard ring (VSS), MSW's gate up to
# the ENB track
set y_enb [expr {$row + 3.3}]
hwire m1 [expr {$row - 1.32}] [expr {$x_dum - 0.625}] [expr {$x_dum + 0.625}] 0.23
vwire m1 [expr {$x_dum - 0.395}] [expr {$ay + $ring_y}] [expr {$row - 1.32}] 0.23
stack [expr {$x_dum - 0.395}] [expr {$ay + $ring_y}] li m1
vwire m1 $x_sw [expr {$row + 1.32}] $y_enb 0.23
stack $x_sw $y_enb m1 m2
hwire m2 $y_enb $x_sw $x_right

# REFN to the right edge, VOUT to the left edge, both on the first track above the array
hwire m2 $top_1 [sx 15] $x_right
hwire m2 $top_1 $x_left [sx 3]

# VSS from the guard ring down to the bottom edge, between segments 11 and 12
set y_bottom [expr {$ay - 69.6}]
vwire m1 $ax $y_bottom [expr {$ay - $ring_y}]
stack $ax [expr {$ay - $ring_y}] li m1

# VDD: the divider draws no current from it; its pin stands where the core's VDD track ends
set y_vdd [expr {$ay + 77.6}]
hwire m2 $y_vdd $x_left [expr {$x_left + 2.0}]

# ports
pin VOUT m2 [expr {$x_left + 0.2}] $top_1
pin VDD m2 [expr {$x_left + 0.2}] $y_vdd
pin X m2 [expr {$x_right - 0.2}] [expr {$row + 0.5}]
pin REFN m2 [expr {$x_right - 0.2}] $top_1
pin ENB m2 [expr {$x_right - 0.2}] $y_enb
pin VSS m1 $ax [expr {$y_bottom + 0.2}]

save sense_pair
gds write sense_pair
quit -noprompt
