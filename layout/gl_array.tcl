# -----------------------------------------------------------------------------
# gl_array.tcl    16 x 16 bitcells, replica column and its load
# -----------------------------------------------------------------------------
#
# The replica column sits between data columns 7 and 8, drawn from the same
# tile outline in the same orientation, so its bitline has a data bitline's
# length, width, neighbours on both sides, row-line crossings and cell
# junctions, and its read current meets the same wordline delay as the middle
# of the word. Its extra load is a gate capacitor under row 0, outside the
# cell pitch. The straps on the left join the rails of every row.

proc draw_gl_array {} {
    namespace upvar bitcell width wc height hc xd xd
    set rows    16
    set columns 16

    # tiles, the replica column in the middle
    set middle [expr {$columns / 2}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set slot [expr {$column < $middle ? $column : $column + 1}]
            place gl_bitcell xc${row}_${column} [expr {$slot * $wc}] [expr {$row * $hc}]
        }
        place gl_replica xr${row} [expr {$middle * $wc}] [expr {$row * $hc}]
    }

    # replica load, gate on the replica bitline, source and drain to vss
    set xl [expr {$middle * $wc + 3.90}]
    device nmos xcload 1.00 0.50 $xl -0.995 bottom
    rect metal1 [expr {$xl - 0.57}] -0.47 [expr {$xl - 0.31}] 0.15
    rect metal1 [expr {$xl + 0.31}] -0.47 [expr {$xl + 0.57}] 0.15
    rect metal1 [expr {$xl - 0.23}] -1.725 [expr {$xl + 0.23}] -1.515
    rect via1   [expr {$xl - 0.10}] -1.72 [expr {$xl + 0.10}] -1.52
    set xbl [expr {$middle * $wc + $xd}]
    rect metal2 [expr {$xl - 0.145}] -1.725 [expr {$xbl + 0.80}] -1.515
    rect metal2 [expr {$xbl + 0.60}] -1.725 [expr {$xbl + 0.80}] 0

    # rails joined by straps on the left
    set top [expr {$rows * $hc}]
    set straps {vss -1.30 vdda -0.84 vdd -0.38}
    foreach {net x} $straps {
        rect metal2 $x -1.725 [expr {$x + 0.25}] $top
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $hc}]
        foreach {net y1 y2} {vss 0.00 0.30 vdda 2.83 3.11 vdd 3.29 3.59} {
            rect metal1 -1.30 [expr {$y + $y1}] 0 [expr {$y + $y2}]
            set x [dict get $straps $net]
            set ym [expr {$y + ($y1 + $y2) / 2}]
            rect via1 [expr {$x + 0.025}] [expr {$ym - 0.10}] [expr {$x + 0.225}] [expr {$ym + 0.10}]
        }
    }

    # ports
    for {set column 0} {$column < $columns} {incr column} {
        set slot [expr {$column < $middle ? $column : $column + 1}]
        set x [expr {$slot * $wc + $xd}]
        port_label bl$column metal2 [expr {$x + 0.60}] [expr {$top - 0.20}] [expr {$x + 0.80}] $top
    }
    port_label rbl metal2 [expr {$xbl + 0.60}] [expr {$top - 0.20}] [expr {$xbl + 0.80}] $top
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $hc}]
        port_label wl$row metal3 0 [expr {$y + 0.40}] 0.30 [expr {$y + 0.61}]
        port_label w$row  metal3 0 [expr {$y + 1.365}] 0.30 [expr {$y + 1.575}]
        port_label wb$row metal3 0 [expr {$y + 2.44}]  0.30 [expr {$y + 2.65}]
    }
    foreach {net x} $straps {
        port_label $net metal2 $x [expr {$top - 0.30}] [expr {$x + 0.25}] $top
    }
}
