# Row ends, precharge, supply straps and the bitline capacitors of the ABECOL core

set array_top [expr {($rows - 1) * $row_pitch + 1.74}]

# wordline contacts left of column 0; a dummy row ties both to its VSS rail
proc row_start {y row} {
    at 0 $y

    rect poly -1.45 -1.06 -0.71 -0.86
    rect poly -1.45 -1.11 -1.15 -0.81
    cut pc -1.30 -0.96
    rect m1 -2.60 -1.04 -1.17 -0.88

    rect poly -2.00 -3.09 -0.71 -2.79
    rect poly -2.00 -3.09 -1.70 -2.00
    cut pc -1.85 -2.15
    rect m1 -2.60 -2.23 -1.72 -2.07

    if {$row eq "dummy"} {
        rect m1 -2.60 -3.09 -2.44 -0.88
        rect m1 -2.60 -3.09 -0.71 -2.79
    } else {
        pin wwl$row m1 -2.60 -1.04 -2.40 -0.88
        pin rwl$row m1 -2.60 -2.23 -2.40 -2.07
    }
}

# Names for the storage nodes of a dummy row, which no port reaches, so that a
# bench can set their state with .ic as it does for the other cells.
proc dummy_labels {y side} {
    for {set c 0} {$c < $::columns} {incr c} {
        at [expr {$c * $::cell_width}] $y
        box values [um [expr {$::origin_x + 0.43}]] [um [expr {$::origin_y + 0.40}]] \
            [um [expr {$::origin_x + 0.59}]] [um [expr {$::origin_y + 0.45}]]
        label x_dummy_${side}_c${c}_q c m1
        box values [um [expr {$::origin_x + 1.99}]] [um [expr {$::origin_y + 0.40}]] \
            [um [expr {$::origin_x + 2.15}]] [um [expr {$::origin_y + 0.45}]]
        label x_dummy_${side}_c${c}_qb c m1
    }
}

# well and substrate taps right of column 3, rails onto the supply straps
proc row_end {y} {
    at 0 $y

    rect nwell 16.49 0.61 17.54 1.90
    rect nsd 16.80 1.36 17.30 1.66
    cut nsc 17.05 1.51
    rect m1 16.49 1.38 18.20 1.64
    via v1 18.00 1.51

    rect psd 16.75 -2.60 17.35 -2.15
    cut psc 17.05 -2.35
    rect m1 16.97 -3.09 17.13 -2.22
    rect m1 16.49 -3.09 17.55 -2.79
    via v1 17.30 -2.94
}

proc column_ports {} {
    at 0 0
    set top $::array_top
    for {set c 0} {$c < $::columns} {incr c} {
        set x [expr {$c * $::cell_width}]
        pin wbl$c m2 [expr {$x - 0.10}] [expr {$top - 0.30}] [expr {$x + 0.10}] $top
        pin wblb$c m2 [expr {$x + 2.48}] [expr {$top - 0.30}] [expr {$x + 2.68}] $top
        pin rbl$c m2 [expr {$x + 3.23}] [expr {$top - 0.30}] [expr {$x + 3.43}] $top
    }
}

# four 5/0.13 PMOS under the read bitlines and the pre inverter left of them
proc precharge {y} {
    at 0 $y

    rect nwell -0.31 -0.31 17.45 5.31
    for {set c 0} {$c < $::columns} {incr c} {
        set x [expr {$c * $::cell_width}]
        rect pdiff [expr {$x + 2.67}] 0.00 [expr {$x + 3.48}] 5.00
        rect poly [expr {$x + 3.01}] -0.18 [expr {$x + 3.14}] 5.18
        rect pdc [expr {$x + 2.74}] 0.07 [expr {$x + 2.90}] 4.93
        rect pdc [expr {$x + 3.25}] 0.07 [expr {$x + 3.41}] 4.93
        rect m1 [expr {$x + 2.74}] -0.70 [expr {$x + 2.90}] 4.98
        rect m1 [expr {$x + 3.225}] 0.02 [expr {$x + 3.435}] 4.98
        rect v1 [expr {$x + 3.23}] 0.20 [expr {$x + 3.43}] 4.80
        rect m2 [expr {$x + 3.23}] 0.00 [expr {$x + 3.43}] [expr {-3.18 - $y}]
    }
    rect poly 0.00 5.18 16.04 5.48

    # inverter: drains (pre_b) on the left, sources on the right
    rect pdiff 0.00 2.50 1.40 4.50
    rect ndiff 0.00 -1.70 1.40 -0.70
    rect poly 0.635 -1.88 0.765 4.68
    rect pdc 0.07 2.57 0.23 4.43
    rect pdc 1.17 2.57 1.33 4.43
    rect ndc 0.07 -1.63 0.23 -0.77
    rect ndc 1.17 -1.63 1.33 -0.77
    rect m1 0.07 -1.68 0.23 5.46
    cut pc 0.15 5.33
    rect m1 1.17 2.52 1.33 4.48
    rect m1 1.17 3.40 2.90 3.60
    rect m1 1.17 -2.30 1.33 -0.72
    rect poly 0.55 0.35 0.85 0.65
    cut pc 0.70 0.50
    pin pre m1 0.55 0.30 0.85 0.70

    # substrate tap beside the inverter, well tap right of column 3
    rect psd -0.95 -1.50 -0.45 -0.90
    cut psc -0.65 -1.20
    rect m1 -0.73 -2.30 -0.57 -1.07
    rect nsd 16.90 2.00 17.20 2.50
    cut nsc 17.05 2.25
    rect m1 16.97 -0.70 17.13 2.38

    # supply buses onto the straps
    rect m1 2.50 -0.70 18.20 -0.40
    via v1 18.00 -0.55
    rect m1 -0.80 -2.30 17.55 -2.00
    via v1 17.30 -2.15
}

proc cap_bottom {k} {
    return [expr {$::cap_top_bottom - $k * $::cap_pitch}]
}

# The VSS strap's left edge is where column 4's wbl would be, so rbl3 has the
# same neighbour as the other read bitlines.
proc supply_straps {} {
    at 0 0
    set low [expr {[cap_bottom 3] - 2.6}]
    set high [expr {[cap_bottom 0] + 29.5}]
    pin VSS m2 17.10 $low 17.50 $high
    pin VDD m2 17.80 [expr {$::precharge_y - 0.70}] 18.20 $::array_top
}

# a stacked via from the VSS strap up to Metal5
proc vss_to_metal5 {y} {
    via v2 17.30 $y
    rect m3 17.05 [expr {$y - 0.25}] 17.55 [expr {$y + 0.25}]
    via v3 17.30 $y
    rect m4 17.05 [expr {$y - 0.25}] 17.55 [expr {$y + 0.25}]
    via v4 17.30 $y
}

# Capacitor k sits over the array; rbl k reaches its top plate through an
# M3 line that spans the same x range for every column, so every bitline
# sees the same wire and crossings whichever column it comes from.
proc capacitor {k} {
    at 0 0
    set y0 [cap_bottom $k]
    set plate $::cap_plate
    rect m5 -3.50 $y0 [expr {-3.50 + $plate}] [expr {$y0 + $plate}]
    rect mimcap -2.90 [expr {$y0 + 0.60}] 22.90 [expr {$y0 + 26.40}]
    rect mimcc -2.70 [expr {$y0 + 0.80}] 22.70 [expr {$y0 + 26.20}]

    set y [expr {$y0 + 13.5}]
    set x [expr {$k * $::cell_width + 3.33}]
    via v2 $x $y
    rect m3 3.13 [expr {$y - 0.20}] 25.20 [expr {$y + 0.20}]
    rect m4 24.80 [expr {$y - 0.20}] 25.20 [expr {$y + 0.20}]
    via v3 25.00 $y
    via v4 25.00 $y
    rect m5 24.20 [expr {$y - 0.80}] 25.80 [expr {$y + 0.80}]
    rect v5 24.69 [expr {$y - 0.31}] 25.31 [expr {$y + 0.31}]
    rect m6 22.70 [expr {$y - 0.82}] 25.90 [expr {$y + 0.82}]

    vss_to_metal5 [expr {$y - 5.0}]
}

# grounded plates above the top and below the bottom capacitor, at the
# capacitor spacing, so that the outer capacitors have the inner ones' neighbours
proc capacitor_dummies {} {
    at 0 0
    set top [expr {[cap_bottom 0] + $::cap_pitch}]
    set bottom [expr {[cap_bottom 3] - 0.6}]
    foreach {m5_low m5_high tm1_low tm1_high} [list \
            $top [expr {$top + 3.3}] [expr {$top + 0.8}] [expr {$top + 2.5}] \
            [expr {$bottom - 3.3}] $bottom [expr {$bottom - 2.5}] [expr {$bottom - 0.8}]] {
        set y [expr {($tm1_low + $tm1_high) / 2.0}]
        rect m5 -3.50 $m5_low 23.50 $m5_high
        rect m6 -2.70 $tm1_low 22.70 $tm1_high
        rect v5 9.69 [expr {$y - 0.31}] 10.31 [expr {$y + 0.31}]
        vss_to_metal5 $y
    }
}
