gislatch model sense bench, trip and delay of the replica sense

* -----------------------------------------------------------------------------
* model_sense.sp   trip and delay of the replica sense
* -----------------------------------------------------------------------------

.param supply = {supply_v}
.param modev  = {mode_v}

* supplies
vsup    sup    0  {supply}
rsup    sup    vddp  1
vbus    bus    0  {supply}
vmode_s mode_s 0  {modev}
rmode_s mode_s mode_r  50
xbmode  mode   mode_r  bus 0 sg13g2_buf_1
vhi_s   hi_s   0  {supply}
rhi_s   hi_s   hi_r  50
xbpre   pre_n  hi_r  bus 0 sg13g2_buf_8
xbison  iso_n  hi_r  bus 0 sg13g2_buf_4

* The replica bitline is forced, swept slowly for the trip and then ramped at
* the slope of the replica read.
vrbl    frbl   0  dc {supply} pwl(0 {supply} {ramp_ns}n {supply} {ramp_end_ns}n {ramp_low})
rrbl    frbl   rbl  50

xcolr   rbl    pre_n  0      0   rep   mode  vddp  0  gl_column
xsar    rbl    0      iso_n  rnc rep   vddp  0  gl_sense
xrepld  le_int rep    hi_r   hi_r  vddp  0  sg13g2_and3_1

.save v(rbl) v(rep)

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set wr_precision = 7
dc vrbl {supply_v} 0 -0.002
wrdata model_sense_dc.txt v(rbl) v(rep)
tran 1p {stop_ns}n 0 {tmax_ns}n
rusage all
wrdata model_sense_waves.txt v(rbl) v(rep)
.endc
.end
