gislatch model_pattern trips, INV1 of the bitcell and the sense inverter

* -----------------------------------------------------------------------------
* model_pattern_trip.sp    INV1 and sense trips at vlp
* -----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies, low-power mode
vsupa   supa    0  {vlp}
rsupa   supa    vdda  1
vsupp   supp    0  {vlp}
rsupp   supp    vddp  1
vsupw   supw    0  {vwwl}
rsupw   supw    vwwl  1

* swept bitline, shared by the cell and the sense
vbl     bl_s    0  0
rbl     bl_s    bl    50

* cell under write, wordline at vwwl and feedback open
* T2 is open, so no current flows through T1 and q equals bl.
vw      w_s     0  0
rw      w_s     w     50
vwb     wb_s    0  {vlp}
rwb     wb_s    wb    50
xcell   bl  vwwl  w  wb  vdda  vdda  0  gl_bitcell

* sense on its column, keeper on, precharge and write driver off
vpre    pre_s   0  {vlp}
rpre    pre_s   pre_n  50
vle     le_s    0  0
rle     le_s    latch_en  50
vmode   mode_s  0  0
rmode   mode_s  mode  50
xcol    bl  pre_n  0  0  sn  mode  vddp  0  gl_column
xsa     bl  latch_en  vddp  q  sn  vddp  0  gl_sense

.csparam sweep_stop = {vlp}

.control
save v(bl) v(sn) v(xcell.q) v(xcell.qb) v(vddp)
dc vbl 0 $&sweep_stop 1m
set wr_singlescale
set wr_vecnames
set wr_precision = 6
wrdata model_pattern_trip_sweep.txt v(bl) v(sn) v(xcell.q) v(xcell.qb) v(vddp)
rusage all
.endc
.end
