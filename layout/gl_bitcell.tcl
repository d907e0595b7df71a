# -----------------------------------------------------------------------------
# gl_bitcell.tcl    7T bitcell and replica tiles
# -----------------------------------------------------------------------------
#
# Columns from the left: INV1 (A), INV2 (B), feedback gate (C), T1 (D). The
# bitline runs on Metal2 at the right edge, the row lines on Metal3, and the
# rails on Metal1 (vss at the bottom, vdda and the n-well supply at the top).
# Rows are not mirrored, so every cell sees the same neighbours. The replica
# tile is the same drawing with the gates of INV2 and the feedback gate tied
# to vdda, so its T1, q node, bitline and row lines match a data cell's.
# wl runs 0.75 um below w, because at minimum spacing the two lines coupled
# 0.9 fF a cell.

namespace eval bitcell {
    variable width  5.00
    variable height 4.10
    variable xa 0.65
    variable xb 1.75
    variable xc 2.85
    variable xd 4.05
}

proc draw_gl_bitcell {{replica 0}} {
    namespace upvar bitcell width wc height hc xa xa xb xb xc xc xd xd

    # nmos row, channel tops at 1.25
    device nmos n1  0.80 0.13 $xa 0.945
    device nmos n2  0.50 0.13 $xb 1.095
    device nmos t2n 0.50 0.13 $xc 1.095
    device nmos t1  0.15 0.35 $xd 1.275

    # pmos row, channel bottoms at 2.10
    device pmos p1  0.15 0.13 $xa 2.175 0
    if {$replica} {
        device pmos p2  0.15 0.13 $xb 2.31
        device pmos t2p 0.15 0.13 $xc 2.31
    } else {
        device pmos p2  0.15 0.13 $xb 2.175 0
        device pmos t2p 0.15 0.13 $xc 2.31
    }

    # wells and taps
    rect nwell 0 1.70 $wc 3.86
    rect psd [expr {$xd - 0.40}] 0.00 [expr {$xd + 0.40}] 0.30
    rect psc [expr {$xd - 0.08}] 0.07 [expr {$xd + 0.08}] 0.23
    rect nsd [expr {$xd - 0.40}] 3.29 [expr {$xd + 0.40}] 3.59
    rect nsc [expr {$xd - 0.08}] 3.36 [expr {$xd + 0.08}] 3.52

    # rails
    rect metal1 0 0.00 $wc 0.30
    rect metal1 0 2.83 $wc 3.11
    rect metal1 0 3.29 $wc 3.59

    # sources to the rails
    rect metal1 [expr {$xa - 0.385}] 0.15 [expr {$xa - 0.125}] 0.52
    rect metal1 [expr {$xb - 0.385}] 0.15 [expr {$xb - 0.125}] 0.82
    rect metal1 [expr {$xa - 0.415}] 2.20 [expr {$xa - 0.155}] 2.95
    rect metal1 [expr {$xb - 0.415}] 2.20 [expr {$xb - 0.155}] 2.95

    # inverter gates, poly through both rows
    rect poly [expr {$xa - 0.065}] 1.60 [expr {$xa + 0.065}] 1.95
    rect poly [expr {$xb - 0.065}] 1.60 [expr {$xb + 0.065}] 1.95

    # qb, inv1 output
    rect metal1 [expr {$xa + 0.33}] 0.52 [expr {$xa + 0.49}] 2.255

    # qf, inv2 output to the feedback gate
    rect metal1 [expr {$xb + 0.125}] 1.02 [expr {$xc - 0.125}] 1.18
    rect metal1 [expr {$xb + 0.155}] 2.095 [expr {$xc - 0.155}] 2.255
    rect metal1 [expr {$xb + 0.47}] 1.02 [expr {$xb + 0.63}] 2.255

    # q, feedback gate and t1, up to inv1's gate on metal2
    rect metal1 [expr {$xc + 0.125}] 1.02 [expr {$xc + 0.675}] 1.18
    rect metal1 [expr {$xc + 0.385}] 1.095 [expr {$xd - 0.265}] 1.255
    rect metal1 [expr {$xc + 0.45}] 1.02 [expr {$xc + 0.61}] 2.255
    rect metal1 [expr {$xc + 0.155}] 2.095 [expr {$xc + 0.61}] 2.255
    rect metal1 [expr {$xc + 0.385}] 1.795 [expr {$xc + 0.675}] 2.255
    rect via1   [expr {$xc + 0.43}] 1.80 [expr {$xc + 0.63}] 2.00
    rect metal1 [expr {$xa - 0.29}] 1.365 [expr {$xa + 0.15}] 1.575
    rect via1   [expr {$xa - 0.10}] 1.37 [expr {$xa + 0.10}] 1.57
    rect metal2 [expr {$xa - 0.145}] 1.365 [expr {$xa + 0.145}] 2.00
    rect metal2 [expr {$xa - 0.145}] 1.80 [expr {$xc + 0.675}] 2.00

    # t1 gate to wl
    rect metal1 [expr {$xd - 0.155}] 1.40 [expr {$xd + 0.155}] 1.70
    rect via1   [expr {$xd - 0.10}] 1.45 [expr {$xd + 0.10}] 1.65
    rect metal2 [expr {$xd - 0.145}] 0.40 [expr {$xd + 0.145}] 1.655
    rect via2   [expr {$xd - 0.10}] 0.405 [expr {$xd + 0.10}] 0.605
    rect metal3 0 0.40 $wc 0.61

    # t1 drain to the bitline
    rect metal1 [expr {$xd + 0.50}] 1.07 [expr {$xd + 0.845}] 1.28
    rect via1   [expr {$xd + 0.60}] 1.075 [expr {$xd + 0.80}] 1.275
    rect metal2 [expr {$xd + 0.60}] 0 [expr {$xd + 0.80}] $hc

    if {$replica} {
        # gates of inv2 and of the feedback gate held at vdda
        rect poly   [expr {$xc - 0.065}] 1.60 [expr {$xc + 0.065}] 1.95
        rect metal1 [expr {$xb - 0.415}] 2.465 [expr {$xb + 0.13}] 2.95
        rect metal1 [expr {$xc - 0.13}] 2.465 [expr {$xc + 0.13}] 2.95
        rect metal1 [expr {$xb - 0.23}] 1.365 [expr {$xb + 0.23}] 1.575
        rect metal1 [expr {$xc - 0.23}] 1.365 [expr {$xc + 0.23}] 1.575
    } else {
        # qb to inv2's gate
        rect metal1 [expr {$xa + 0.49}] 1.39 [expr {$xb - 0.13}] 1.55

        # feedback gate to w and wb
        rect metal1 [expr {$xc - 0.23}] 1.365 [expr {$xc + 0.23}] 1.575
        rect via1   [expr {$xc - 0.10}] 1.37 [expr {$xc + 0.10}] 1.57
        rect metal2 [expr {$xc - 0.38}] 1.365 [expr {$xc + 0.38}] 1.575
        rect via2   [expr {$xc - 0.10}] 1.37 [expr {$xc + 0.10}] 1.57
        rect metal1 [expr {$xc - 0.22}] 2.44 [expr {$xc + 0.22}] 2.65
        rect via1   [expr {$xc - 0.10}] 2.445 [expr {$xc + 0.10}] 2.645
        rect metal2 [expr {$xc - 0.38}] 2.44 [expr {$xc + 0.38}] 2.65
        rect via2   [expr {$xc - 0.10}] 2.445 [expr {$xc + 0.10}] 2.645
    }

    # w and wb of the row, which pass over the replica tile untouched
    rect metal3 0 1.365 $wc 1.575
    rect metal3 0 2.44 $wc 2.65
}
