# -----------------------------------------------------------------------------
# gl_column.tcl    column precharge, keeper and write driver
# -----------------------------------------------------------------------------
# Places in um, each device by the lower left corner of its bounding box.
# The keeper sits above the vddp rail. In the rows below it the gate contacts
# face the channel, and a drain that crosses the channel jogs 0.19 um clear of
# its own gate contact.
# The replica flag draws the replica column's copy, whose write driver stays
# off with wd_en and din on vss. Its wd_en rail stops short of both edges, so
# that the neighbours' rails do not join it.

proc draw_gl_column {{replica 0}} {

    # -------------------------------------------------------------------------
    # Devices
    # -------------------------------------------------------------------------
    #   name   type  w     l     nf  topc botc x     y
    set devices {
        mke    pmos  0.15  0.13  1   1    0    0.00  5.45
        mkp    pmos  0.15  2.0   1   1    0    0.57  5.45
        mpd    pmos  0.60  0.13  1   0    1    0.00  2.47
        mpd2   pmos  2.0   0.13  1   0    1    1.15  2.47
        mpd1   pmos  2.0   0.13  1   0    1    1.66  2.47
        mpc    pmos  0.60  0.13  1   0    1    2.71  2.47
        mpw    pmos  0.60  0.13  1   0    1    3.22  2.47
        mnd    nmos  0.30  0.13  1   1    0    0.31  1.18
        mnd2   nmos  1.0   0.13  1   1    0    1.46  0.48
        mnd1   nmos  1.0   0.13  1   1    0    1.97  0.48
        mnw    nmos  0.30  0.13  1   1    0    3.53  1.18
    }
    # Series pairs (mke and mkp, mpd2 and mpd1, mnd2 and mnd1) share their middle
    # diffusion, and mpc shares its vddp source with mpw.
    place_devices $devices

    # -------------------------------------------------------------------------
    # Wells, taps and rails
    # -------------------------------------------------------------------------
    set wires {
        nwell   0.00  2.53  5.00  6.60
        nsd     0.30  5.18  4.40  5.48
        nsc     0.37  5.25  4.33  5.41
        psd     0.20  0.03  4.50  0.33
        psc     0.27  0.10  4.43  0.26
        metal1  0.00  5.07  5.00  5.51
        metal1  0.00  0.00  5.00  0.40
    }

    # sources to rails
    lappend wires \
        metal1  0.33  5.51  0.59  5.99 \
        metal1  0.33  3.37  0.59  5.07 \
        metal1  1.48  4.77  1.74  5.07 \
        metal1  3.55  3.37  3.81  5.07 \
        metal1  0.33  0.40  0.59  1.59 \
        metal1  1.48  0.40  1.74  1.59 \
        metal1  3.55  0.40  3.81  1.59

    # keeper
    lappend wires \
        metal1  0.77  5.70  1.30  5.95 \
        metal1  0.00  6.20  0.875 6.36 \
        metal1  2.00  6.135 2.30  6.60

    # din inverter and din_n to the driver gates
    lappend wires \
        metal1  0.585 1.80  0.845 2.70 \
        metal1  0.00  2.10  0.845 2.30 \
        metal1  0.84  2.88  1.29  3.14 \
        metal1  0.84  1.36  1.29  1.62 \
        metal1  1.03  1.36  1.29  3.14 \
        metal1  1.03  2.10  1.995 2.30 \
        metal1  1.735 1.80  1.995 2.70

    # bitline
    # It leaves the top edge at x 4.65 um, under the bitcell's own bl pin.
    lappend wires \
        metal1  2.50  2.88  3.30  3.37 \
        metal1  2.50  1.36  2.95  1.62 \
        metal1  2.69  1.36  2.95  2.88 \
        via1    2.53  4.495 2.73  4.695 \
        metal2  2.53  4.45  2.73  5.58 \
        metal2  2.53  5.38  4.85  5.58 \
        metal1  3.34  5.70  3.72  5.99 \
        via1    3.37  5.745 3.57  5.945 \
        metal2  3.37  5.38  3.57  5.99 \
        metal2  4.65  5.38  4.85  6.60

    # precharge gate to the bottom edge
    lappend wires \
        metal1  3.13  0.95  3.37  2.70 \
        via1    3.15  0.995 3.35  1.195 \
        metal2  3.15  0.00  3.35  1.24

    # wd_en inverter, wd_en to mnd1 and wd_n to mpd1
    lappend wires \
        metal1  3.805 1.80  4.065 2.70 \
        metal1  4.06  2.88  4.51  3.14 \
        metal1  4.06  1.36  4.51  1.62 \
        metal1  4.25  1.36  4.51  3.14 \
        metal1  2.245 1.80  2.505 2.16 \
        metal1  2.245 2.34  2.505 2.70 \
        via1    2.275 1.88  2.475 2.08  \
        via1    3.835 1.88  4.035 2.08  \
        via1    2.275 2.425 2.475 2.625 \
        via1    4.28  2.425 4.48  2.625 \
        metal2  2.23  2.425 4.525 2.625

    if {$replica} {
        # wd_en down to vss, din onto mnd's source
        lappend wires \
            metal2  2.18  1.88  4.10  2.08 \
            metal2  3.835 0.05  4.035 2.08 \
            via1    3.835 0.10  4.035 0.30 \
            metal1  0.33  1.59  0.59  2.10
    } else {
        lappend wires \
            metal2  0.00  1.88  5.00  2.08
    }

    paint_all $wires

    # -------------------------------------------------------------------------
    # Ports
    # -------------------------------------------------------------------------
    #   name   layer   x1    y1    x2    y2
    set ports {
        bl     metal2  4.65  6.40  4.85  6.60
        pre_n  metal2  3.15  0.00  3.35  0.20
        wd_en  metal2  4.80  1.88  5.00  2.08
        din    metal1  0.00  2.10  0.20  2.30
        sn     metal1  2.00  6.44  2.30  6.60
        mode   metal1  0.00  6.20  0.20  6.36
        vddp   metal1  0.00  5.07  0.20  5.51
        vss    metal1  0.00  0.00  0.20  0.40
    }
    if {$replica} {
        set tied {}
        foreach {name layer x1 y1 x2 y2} $ports {
            if {$name ni {wd_en din}} {
                lappend tied $name $layer $x1 $y1 $x2 $y2
            }
        }
        set ports $tied
    }
    make_ports $ports
    box 0um 0um 5.00um 6.60um
}
