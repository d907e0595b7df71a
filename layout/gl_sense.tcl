# -----------------------------------------------------------------------------
# gl_sense.tcl    skewed sense inverter and output latch
# -----------------------------------------------------------------------------
# Places in um, each device by the lower left corner of its bounding box.
# The feedback pmos, preset and latch enable pmos sit above the vddp rail, the
# feedback nmos and latch enable nmos below the vss rail. Their nets (store, q,
# le, le_n) reach the channel on Metal3 to keep the cell within one column.

proc draw_gl_sense {} {

    # -------------------------------------------------------------------------
    # Devices
    # -------------------------------------------------------------------------
    # mps is ng=2 in the schematic, two fingers of 1.0 um for its 2.0 um total.
    #   name   type  w     l     nf  topc botc x      y
    set devices {
        mpp    pmos  0.30  0.13  1   1    0    0.00   5.79
        mpf2   pmos  0.15  0.13  1   1    0    1.02   5.79
        mpf1   pmos  0.15  0.13  1   1    0    1.59   5.79
        mpe    pmos  0.30  0.13  1   1    0    2.67   5.79
        mps    pmos  1.0   0.13  2   0    1    0.00   3.76
        mpt    pmos  0.30  0.13  1   0    1    1.65   3.76
        mpq    pmos  1.0   0.13  1   0    1    2.79   3.76
        mns    nmos  0.15  0.13  1   1    0    0.28   2.355
        mnt    nmos  0.30  0.13  1   1    0    1.96   2.28
        mnq    nmos  0.50  0.13  1   1    0    3.10   2.08
        mnf2   nmos  0.15  0.13  1   0    1    2.755  0.60
        mnf1   nmos  0.15  0.13  1   0    1    3.325  0.60
        mne    nmos  0.15  0.13  1   0    1    3.895  0.60
    }
    # The feedback pairs share their middle diffusion, and mnf1 shares its vss
    # source with mne.
    place_devices $devices

    # -------------------------------------------------------------------------
    # Wells, taps and rails
    # -------------------------------------------------------------------------
    set wires {
        nwell   0.00  3.82  5.00  7.60
        nsd     0.30  5.47  4.70  5.77
        nsc     0.37  5.54  4.63  5.70
        psd     0.20  1.60  4.80  1.90
        psc     0.27  1.67  4.73  1.83
        metal1  0.00  5.40  5.00  5.84
        metal1  0.00  1.58  5.00  1.94
    }

    # sources to rails
    lappend wires \
        metal1  0.33  5.84  0.59  6.33 \
        metal1  2.49  5.84  2.75  6.33 \
        metal1  3.00  5.84  3.26  6.33 \
        metal1  0.33  5.06  0.59  5.40 \
        metal1  1.35  5.06  1.61  5.40 \
        metal1  3.12  5.06  3.38  5.40 \
        metal1  0.30  1.94  0.56  2.69 \
        metal1  3.12  1.94  3.38  2.69 \
        metal1  3.915 1.04  4.175 1.58

    # bitline into the sense inverter
    lappend wires \
        metal1  0.585 3.83  1.355 3.99 \
        metal1  0.585 2.90  0.845 3.99 \
        metal1  0.00  3.30  0.845 3.50

    # sense node
    lappend wires \
        via1    0.87  4.245 1.07  4.445 \
        metal1  1.79  4.17  2.24  4.47 \
        via1    1.985 4.22  2.185 4.42 \
        metal2  0.00  4.22  2.23  4.445 \
        metal1  1.79  2.53  2.05  4.47 \
        metal1  0.87  2.53  2.24  2.69

    # store in the channel
    lappend wires \
        metal1  2.49  4.17  2.94  4.47 \
        metal1  2.49  2.53  2.94  2.69 \
        metal1  2.68  2.53  2.94  5.06 \
        metal1  2.68  3.30  3.635 3.50 \
        metal1  3.375 2.90  3.635 3.99 \
        via1    2.71  4.80  2.91  5.00 \
        metal2  2.71  4.32  2.91  5.045 \
        via2    2.71  4.365 2.91  4.565

    # q in the channel
    lappend wires \
        metal1  3.63  4.17  4.08  4.47 \
        metal1  3.63  2.33  4.08  2.69 \
        metal1  3.82  2.33  4.08  4.47 \
        metal1  3.82  4.00  5.00  4.20 \
        via1    3.66  4.80  3.86  5.00 \
        metal2  3.66  4.32  3.86  5.045 \
        via2    3.66  4.365 3.86  4.565

    # input gate controls
    lappend wires \
        metal1  2.235 2.90  2.495 3.345 \
        via1    2.265 3.10  2.465 3.30 \
        metal2  2.22  3.10  4.475 3.30 \
        via2    4.23  3.10  4.43  3.30 \
        metal1  2.235 3.53  2.495 3.99 \
        via1    2.265 3.575 2.465 3.775 \
        metal2  2.22  3.575 4.92  3.775 \
        via2    4.675 3.575 4.875 3.775

    # feedback pmos, preset and latch enable pmos
    lappend wires \
        metal1  1.79  6.02  2.31  6.33 \
        metal1  0.84  6.02  1.61  6.33 \
        via1    1.00  6.065 1.20  6.265 \
        metal2  1.00  5.45  1.20  6.31 \
        metal2  1.00  5.45  2.955 5.65 \
        via2    2.71  5.45  2.91  5.65 \
        metal1  2.205 6.54  2.465 6.90 \
        via1    2.235 6.655 2.435 6.855 \
        metal2  2.235 6.18  2.435 6.90 \
        via2    2.235 6.225 2.435 6.425 \
        metal1  1.635 6.54  1.895 7.37 \
        metal1  3.255 6.54  3.515 7.37 \
        via1    1.665 7.125 1.865 7.325 \
        via1    3.285 7.125 3.485 7.325 \
        metal2  1.62  7.125 4.475 7.325 \
        metal2  3.00  7.125 3.20  7.60 \
        via2    4.23  7.125 4.43  7.325 \
        metal1  3.51  6.02  3.90  6.33 \
        via1    3.55  6.065 3.75  6.265 \
        metal2  3.505 6.065 4.92  6.265 \
        via2    4.675 6.065 4.875 6.265 \
        metal1  0.585 6.54  0.845 7.60

    # feedback nmos and latch enable nmos
    lappend wires \
        metal1  3.345 1.04  3.605 1.40 \
        metal1  2.325 1.035 3.035 1.245 \
        via1    2.375 1.04  2.575 1.24 \
        metal2  2.375 0.565 2.575 1.285 \
        via2    2.375 1.04  2.575 1.24 \
        metal1  3.06  0.00  3.32  0.83 \
        via1    3.09  0.05  3.29  0.25 \
        metal1  4.485 1.04  4.905 1.20 \
        metal1  4.645 0.00  4.905 1.20 \
        via1    4.675 0.05  4.875 0.25 \
        metal2  3.045 0.05  4.92  0.25 \
        via2    4.675 0.05  4.875 0.25 \
        metal1  3.63  0.46  3.89  0.83 \
        via1    3.66  0.505 3.86  0.705 \
        metal2  3.66  0.46  3.86  1.18 \
        via2    3.66  0.505 3.86  0.705 \
        metal1  4.20  0.46  4.46  0.83 \
        via1    4.23  0.505 4.43  0.705 \
        metal2  4.23  0.46  4.43  1.18 \
        via2    4.23  0.505 4.43  0.705

    # tier to tier on Metal3
    lappend wires \
        metal3  2.375 0.99  2.91  1.285 \
        metal3  2.71  1.00  2.91  5.695 \
        metal3  3.66  0.46  3.86  6.105 \
        metal3  2.235 5.905 3.86  6.105 \
        metal3  2.235 5.905 2.435 6.47  \
        metal3  4.23  0.46  4.43  7.37 \
        metal3  4.675 0.005 4.875 6.31

    paint_all $wires

    # -------------------------------------------------------------------------
    # Ports
    # -------------------------------------------------------------------------
    #   name   layer   x1    y1    x2    y2
    set ports {
        bl     metal1  0.00  3.30  0.20  3.50
        le     metal2  3.00  7.40  3.20  7.60
        iso_n  metal1  0.585 7.40  0.845 7.60
        q      metal1  4.80  4.00  5.00  4.20
        sn     metal2  0.00  4.22  0.20  4.445
        vddp   metal1  0.00  5.40  0.20  5.84
        vss    metal1  0.00  1.58  0.20  1.94
    }
    make_ports $ports
    box 0um 0um 5.00um 7.60um
}
