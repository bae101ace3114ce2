# drawing primitives sourced by every layout script, all in um

proc um {value} {return [format %.3fum $value]}

# opens build/layout for one block and removes what its last run wrote there
proc begin {block} {
    file mkdir build/layout
    foreach old [glob -nocomplain build/layout/${block}.mag build/layout/${block}_*.mag \
            build/layout/${block}.gds] {
        file delete $old
    }
    cd build/layout
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# contacts centred on a point, from one conductor up to another
proc stack {x y from to {width 0} {height 0}} {
    set layers {li m1 m2 m3 m4}
    set contacts {mcon via1 via2 via3}
    set smallest {0.17 0.26 0.28 0.32}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i} {
        set half_x [expr {max($width, [lindex $smallest $i]) / 2.0}]
        set half_y [expr {max($height, [lindex $smallest $i]) / 2.0}]
        box values [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]] \
            [um [expr {$x + $half_x}]] [um [expr {$y + $half_y}]]
        sky130::[lindex $contacts $i]_draw
    }
}

# one kit device from its generator, saved as its own cell
proc device {name generator params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
    save $name
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# port label on metal in the top cell
proc pin {name layer x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    paint $layer
    label $name c $layer
    port make
}
