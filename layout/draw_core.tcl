# -----------------------------------------------------------------------------
# draw_core.tcl    drawn core of the gislatch macro
# -----------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile <kit magicrc> layout/draw_core.tcl
# Writes build/layout/{cell}.gds for every drawn cell.

set here [file dirname [file normalize [info script]]]
set out  [file normalize [file join $here .. build layout]]
file delete -force $out
file mkdir $out

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Lower-left corner of each generated device relative to its centre, for the
# contact arrangements used here (gate contact at the top or none).
proc device {type name w l x y {topc 1}} {
    set key "$type $w $l $topc"
    array set corner {
        {nmos 0.80 0.13 1} {-0.405 -0.675}
        {nmos 0.50 0.13 1} {-0.405 -0.525}
        {nmos 0.15 0.35 1} {-0.545 -0.355}
        {pmos 0.15 0.13 1} {-0.745 -0.595}
        {pmos 0.15 0.13 0} {-0.745 -0.460}
        {nmos 1.00 0.50 bottom} {-0.590 -0.775}
    }
    lassign $corner($key) dx dy
    set x0 [expr {$x + $dx}]
    set y0 [expr {$y + $dy}]
    box ${x0}um ${y0}um ${x0}um ${y0}um
    set botc [expr {$topc eq "bottom"}]
    set topc [expr {$topc eq "1"}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 \
        viasrc 0 viadrn 0 viagate 0 topc $topc botc $botc
}

# Generated devices from a table of name, type, w, l, nf, topc, botc and the
# lower-left corner of the bounding box.
proc place_devices {devices} {
    foreach {name type w l nf topc botc x y} $devices {
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
            viasrc 0 viadrn 0 viagate 0 topc $topc botc $botc
        select cell $name
        move to ${x}um ${y}um
    }
    select clear
}

proc paint_all {wires} {
    foreach {layer x1 y1 x2 y2} $wires {
        rect $layer $x1 $y1 $x2 $y2
    }
}

proc make_ports {ports} {
    foreach {name layer x1 y1 x2 y2} $ports {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make
    }
}

# Instance of a drawn tile with its origin at x y.
proc place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}

proc inner_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc finish {cell} {
    global out
    select top cell
    writeall force $cell
    gds write [file join $out $cell.gds]
}

source [file join $here gl_bitcell.tcl]
source [file join $here gl_array.tcl]
source [file join $here gl_column.tcl]
source [file join $here gl_sense.tcl]
source [file join $here gl_core.tcl]

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

cd $out

load gl_bitcell
draw_gl_bitcell 0
namespace upvar bitcell width wc height hc xa xa xb xb xc xc xd xd
port_label bl   metal2 [expr {$xd + 0.60}] [expr {$hc - 0.20}] [expr {$xd + 0.80}] $hc
port_label wl   metal3 0 0.40 0.30 0.61
port_label w    metal3 0 1.365 0.30 1.575
port_label wb   metal3 0 2.44 0.30 2.65
port_label vdda metal1 0 2.83 0.30 3.11
port_label nw   metal1 0 3.29 0.30 3.59
port_label vss  metal1 0 0.00 0.30 0.30
inner_label q  metal1 [expr {$xc + 0.45}] 1.40 [expr {$xc + 0.61}] 1.56
inner_label qb metal1 [expr {$xa + 0.33}] 0.70 [expr {$xa + 0.49}] 0.86
inner_label qf metal1 [expr {$xb + 0.47}] 1.40 [expr {$xb + 0.63}] 1.56
finish gl_bitcell

load gl_replica
draw_gl_bitcell 1
port_label bl   metal2 [expr {$xd + 0.60}] [expr {$hc - 0.20}] [expr {$xd + 0.80}] $hc
port_label wl   metal3 0 0.40 0.30 0.61
port_label vdda metal1 0 2.83 0.30 3.11
port_label nw   metal1 0 3.29 0.30 3.59
port_label vss  metal1 0 0.00 0.30 0.30
finish gl_replica

load gl_array
draw_gl_array
finish gl_array

load gl_column
draw_gl_column
finish gl_column

load gl_sense
draw_gl_sense
finish gl_sense

load gl_column_replica
draw_gl_column 1
finish gl_column_replica

load gl_core
draw_gl_core
finish gl_core

quit -noprompt
