* -----------------------------------------------------------------------------
* gl_rows.sp      row decoder and wordline drivers
* -----------------------------------------------------------------------------
.subckt gl_rows row0 row1 row2 row3 wlr wlw fbo iso iso_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 vddp vdda vwwl vnw vss
.ends gl_rows
