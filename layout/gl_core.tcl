# -----------------------------------------------------------------------------
# gl_core.tcl    array with its column periphery
# -----------------------------------------------------------------------------
# Places in um, relative to row 0 of gl_array. Each of the 17 slots holds a
# column over a sense cell at the array's 5.00 um pitch, the replica slot in
# the middle. Bitlines, sense nodes, dq and q run down on Metal3, and the
# control lines and rails run out to the left edge. The periphery's vss and
# vddp are joined by two straps beyond the right edge.

proc paint_shifted {dx dy wires} {
    foreach {layer x1 y1 x2 y2} $wires {
        rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
}

proc draw_gl_core {} {
    namespace upvar bitcell width wc height hc
    set rows    16
    set columns 16
    set slots   [expr {$columns + 1}]
    set middle  [expr {$columns / 2}]
    set right   [expr {$slots * $wc}]

    # -------------------------------------------------------------------------
    # Tiers
    # -------------------------------------------------------------------------
    # The column's top stays 0.83 um below the replica load, which keeps its
    # n-well (vddp) clear of the load's diffusion and far from the array's
    # n-well (vdd) in row 0.
    set ycol   -9.20
    set ysense -19.70
    set ychan  [expr {$ysense + 7.60}]
    set left   -1.30

    place gl_array xarray 0 0
    for {set slot 0} {$slot < $slots} {incr slot} {
        set x [expr {$slot * $wc}]
        if {$slot == $middle} {
            place gl_column_replica xcolr $x $ycol
            place gl_sense xsar $x $ysense
        } else {
            set column [expr {$slot < $middle ? $slot : $slot - 1}]
            place gl_column xcol$column $x $ycol
            place gl_sense xsa$column $x $ysense
        }
    }

    # -------------------------------------------------------------------------
    # Every slot
    # -------------------------------------------------------------------------
    #   layer   x1     y1     x2     y2      (column tier)
    set column_wires {
        via2    4.65   6.10   4.85   6.30
        metal3  4.65  -1.60   4.85   6.35
        via1    2.05   6.38   2.25   6.58
        metal2  1.40   6.38   2.30   6.58
        via2    1.45   6.38   1.65   6.58
        metal1  0.28   6.20   0.58   6.65
        via1    0.33   6.40   0.53   6.60
        metal2  0.28   6.35   0.58   7.15
        via2    0.33   6.90   0.53   7.10
        metal2  3.15  -0.40   3.35   0.00
    }
    # bitline jog and the sense inputs, relative to the sense tier
    # The jog runs 0.80 um from le and pre_n, and dq 0.55 um from the bitline.
    # At minimum spacing le coupled 0.9 fF onto each bitline, and dq 0.9 fF.
    set sense_wires {
        via2    4.65   8.95   4.85   9.15
        metal2  0.15   8.90   4.85   9.20
        via2    0.15   8.95   0.35   9.15
        metal3  0.15   3.25   0.35   9.20
        metal2  0.15   3.00   0.35   3.75
        metal1  0.10   3.24   0.40   3.56
        via1    0.15   3.30   0.35   3.50
        via2    0.15   3.30   0.35   3.50
        via2    1.45   4.235  1.65   4.435
        metal3  1.45   4.185  1.65  17.13
        metal1  0.585  7.60   0.845  7.90
    }
    # data slots only
    set data_column_wires {
        metal2  4.65   6.60   4.85   9.20
        metal2  0.585  2.30   0.845  2.90
        via1    0.615  2.45   0.815  2.65
        via2    0.615  2.45   0.815  2.65
        metal3  0.615  2.40   1.10   2.70
        metal3  0.90  -10.50   1.10   2.70
    }
    set data_sense_wires {
        metal2  3.00   7.60   3.20   8.10
        metal3  3.66   0.00   3.86   0.50
    }

    for {set slot 0} {$slot < $slots} {incr slot} {
        set x [expr {$slot * $wc}]
        paint_shifted $x $ycol $column_wires
        paint_shifted $x $ysense $sense_wires
        if {$slot != $middle} {
            paint_shifted $x $ycol $data_column_wires
            paint_shifted $x $ysense $data_sense_wires
        }
    }

    # -------------------------------------------------------------------------
    # Replica slot
    # -------------------------------------------------------------------------
    # The bitline stops in the array's own strip to the replica load, so that
    # gl_core too needs the array's drawn replica bitline. rep runs on to the
    # bottom edge. le is tied to vss inside the sense cell, where its Metal3
    # crosses the vss rail.
    set x [expr {$middle * $wc}]
    rect metal2 [expr {$x + 4.65}] [expr {$ycol + 6.60}] [expr {$x + 4.85}] -1.60
    paint_shifted $x $ysense {
        metal3  1.45   0.00   1.65   4.30
        metal2  4.23   1.18   4.43   1.94
        via1    4.23   1.66   4.43   1.86
        via2    4.23   1.66   4.43   1.86
    }

    # wd_en bridged over the replica slot on Metal4
    set x7 [expr {($middle - 1) * $wc + 3.20}]
    set x9 [expr {($middle + 1) * $wc + 3.20}]
    foreach x [list $x7 $x9] {
        paint_shifted $x $ycol {
            via2    0.00   1.88   0.20   2.08
            metal3  0.00   1.60   0.20   2.36
            via3    0.00   1.88   0.20   2.08
        }
    }
    rect metal4 [expr {$x7 - 0.05}] [expr {$ycol + 1.88}] [expr {$x9 + 0.25}] [expr {$ycol + 2.08}]

    # -------------------------------------------------------------------------
    # Control lines and rails
    # -------------------------------------------------------------------------
    set last [expr {($slots - 1) * $wc}]
    paint_all [list \
        metal3 $left [expr {$ycol + 6.90}] [expr {$last + 0.58}] [expr {$ycol + 7.10}] \
        metal2 $left [expr {$ychan + 2.40}] [expr {$last + 3.35}] [expr {$ychan + 2.60}] \
        metal2 $left [expr {$ychan + 0.30}] [expr {$last + 3.20}] [expr {$ychan + 0.50}] \
        metal1 $left [expr {$ychan + 0.10}] [expr {$last + 0.845}] [expr {$ychan + 0.30}] \
        metal2 $left [expr {$ycol + 1.88}] 0 [expr {$ycol + 2.08}] \
        metal1 $left $ycol 0 [expr {$ycol + 0.40}] \
        metal1 $left [expr {$ycol + 5.07}] 0 [expr {$ycol + 5.51}] \
        metal1 $left [expr {$ysense + 1.58}] 0 [expr {$ysense + 1.94}] \
        metal1 $left [expr {$ysense + 5.40}] 0 [expr {$ysense + 5.84}]]

    # vss strap from row 0 of the array, vddp strap, both right of the core
    set xs [expr {$right + 0.25}]
    set xp [expr {$right + 0.85}]
    foreach y [list 0.00 $ycol [expr {$ysense + 1.58}]] height {0.30 0.40 0.36} {
        set ym [expr {$y + $height / 2}]
        rect metal1 $right $y [expr {$xs + 0.30}] [expr {$y + $height}]
        rect via1 [expr {$xs + 0.05}] [expr {$ym - 0.10}] [expr {$xs + 0.25}] [expr {$ym + 0.10}]
    }
    rect metal2 $xs [expr {$ysense + 1.61}] [expr {$xs + 0.30}] 0.30
    foreach y [list [expr {$ycol + 5.07}] [expr {$ysense + 5.40}]] {
        rect metal1 $right $y [expr {$xp + 0.30}] [expr {$y + 0.44}]
        rect via1 [expr {$xp + 0.05}] [expr {$y + 0.12}] [expr {$xp + 0.25}] [expr {$y + 0.32}]
    }
    rect metal2 $xp [expr {$ysense + 5.47}] [expr {$xp + 0.30}] [expr {$ycol + 5.44}]

    # -------------------------------------------------------------------------
    # Ports
    # -------------------------------------------------------------------------
    set edge [expr {$left + 0.20}]
    port_label mode  metal3 $left [expr {$ycol + 6.90}]   $edge [expr {$ycol + 7.10}]
    port_label vddp  metal1 $left [expr {$ycol + 5.07}]   $edge [expr {$ycol + 5.51}]
    port_label wd_en metal2 $left [expr {$ycol + 1.88}]   $edge [expr {$ycol + 2.08}]
    port_label vss   metal1 $left $ycol                   $edge [expr {$ycol + 0.40}]
    port_label pre_n metal2 $left [expr {$ychan + 2.40}]  $edge [expr {$ychan + 2.60}]
    port_label le    metal2 $left [expr {$ychan + 0.30}]  $edge [expr {$ychan + 0.50}]
    port_label iso_n metal1 $left [expr {$ychan + 0.10}]  $edge [expr {$ychan + 0.30}]

    for {set slot 0} {$slot < $slots} {incr slot} {
        if {$slot == $middle} continue
        set column [expr {$slot < $middle ? $slot : $slot - 1}]
        set x [expr {$slot * $wc}]
        set y [expr {$ysense + 0.20}]
        port_label dq$column metal3 [expr {$x + 0.90}] $ysense [expr {$x + 1.10}] $y
        port_label q$column  metal3 [expr {$x + 3.66}]  $ysense [expr {$x + 3.86}]  $y
    }
    set x [expr {$middle * $wc}]
    port_label rep metal3 [expr {$x + 1.45}] $ysense [expr {$x + 1.65}] [expr {$ysense + 0.20}]

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $hc}]
        port_label wl$row metal3 0 [expr {$y + 0.40}] 0.30 [expr {$y + 0.61}]
        port_label w$row  metal3 0 [expr {$y + 1.365}] 0.30 [expr {$y + 1.575}]
        port_label wb$row metal3 0 [expr {$y + 2.44}]  0.30 [expr {$y + 2.65}]
    }
    set top [expr {$rows * $hc}]
    port_label vdda metal2 -0.84 [expr {$top - 0.30}] -0.59 $top
    port_label vdd  metal2 -0.38 [expr {$top - 0.30}] -0.13 $top
}
