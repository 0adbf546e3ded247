# Painting helpers for the ABECOL layout scripts (um, relative to an origin)

set origin_x 0.0
set origin_y 0.0

proc at {x y} {
    set ::origin_x $x
    set ::origin_y $y
}

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {$::origin_x + $x1}]] [um [expr {$::origin_y + $y1}]] \
        [um [expr {$::origin_x + $x2}]] [um [expr {$::origin_y + $y2}]]
    paint $layer
}

# a 0.16 um contact cut centred at x y
proc cut {layer x y} {
    rect $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# a single via (Magic's via area, 0.2 um square for via1 to via4)
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
