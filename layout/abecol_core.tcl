# ABECOL core layout, written by make layout (Magic in batch, coordinates in um)

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir draw.tcl]

set cell_width 4.3
set row_pitch 4.92
set rows 18
set columns 4

# row r = 0 and r = 17 are the dummy rows, r = 1 .. 16 hold wwl0 .. wwl15
set precharge_y -8.8

# capacitor stack over the array, top capacitor first
set cap_plate 27.0
set cap_pitch 27.6
set cap_top_bottom 69.3

# start from an empty cell, never from an earlier run's file
file delete -force abecol_core.mag
load abecol_core

source [file join $script_dir bitcell.tcl]
source [file join $script_dir periphery.tcl]

# Every cell is a translated copy, never mirrored, so the read stacks share
# one orientation.
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $row_pitch}]
    for {set c 0} {$c < $columns} {incr c} {
        bitcell [expr {$c * $cell_width}] $y
    }
    if {$r == 0 || $r == $rows - 1} {
        row_start $y dummy
    } else {
        row_start $y [expr {$r - 1}]
    }
    row_end $y
}

dummy_labels 0 bottom
dummy_labels [expr {($rows - 1) * $row_pitch}] top
column_ports
precharge $precharge_y
supply_straps

for {set k 0} {$k < $columns} {incr k} {
    capacitor $k
}
capacitor_dummies

# write out
select top cell
save abecol_core
gds write abecol_core.gds
quit -noprompt
