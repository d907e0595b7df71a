gislatch read-path bench, all-zero word against the replica column

* -----------------------------------------------------------------------------
* read_path.sp    word read against the replica, under mismatch
* -----------------------------------------------------------------------------

.include $ROOT/cells/gl_replica_column.sp

* mode, lp 0 is fast mode at vdd, lp 1 low-power mode at vlp with the keeper on
.param lp         = 0
.param supply     = {lp > 0.5 ? vlp : vdd}
.param mode_level = {lp > 0.5 ? 0 : supply}
.csparam tstop    = {lp > 0.5 ? 15e-9 : 6e-9}
.csparam tmax     = {lp > 0.5 ? 50e-12 : 20e-12}

* supplies
vsup    sup    0  {supply}
rsup    sup    vddp  1
vsupa   supa   0  {supply}
rsupa   supa   vdda  1
vsupw   supw   0  {supply}
rsupw   supw   vnw   1

* precharge off at 1 ns, by the sequencer's pre_n driver
vpre_s  pre_s  0  pwl(0 0  1n 0  1.1n {supply})
rpre_s  pre_s  pre_r  50
xbpre   pre_n  pre_r  vddp  0  sg13g2_buf_8

* read enables of le_int (rd and the read phase), up with precharge off
vrd_s   rd_s   0  pwl(0 0  1n 0  1.1n {supply})
rrd_s   rd_s   rd_r   50
xbrd    rd     rd_r   vddp  0  sg13g2_buf_1
xbph    phase  rd_r   vddp  0  sg13g2_buf_1

* write driver idle, din low, mode
vwd_s   wd_s   0  0
rwd_s   wd_s   wd_r   50
xbwd    wd_en  wd_r   vddp  0  sg13g2_buf_4
xbdq    dq     wd_r   vddp  0  sg13g2_buf_1
vmode_s mode_s 0  {mode_level}
rmode_s mode_s mode_r 50
xbmode  mode   mode_r vddp  0  sg13g2_buf_1

* row 0 read wordline at 1.5 ns, a pull-up near the row driver's 2 um, and the
* wordline wire of the drawn array
vwl_s   wl_s   0  pwl(0 0  1.5n 0  1.6n {supply})
rwl_s   wl_s   wl_r   50
xbwl    wl     wl_r   vdda  0  sg13g2_buf_2
xcwl    wl     0  cparasitic c=16f

* latch enable, as in the sequencer's gate netlist (le there)
xle_int le_int  rep  phase  rd  vddp  0  sg13g2_and3_1
xle_drv latch_en  le_int  vddp  0  sg13g2_buf_4
xle_dly le_dly  le_int  vddp  0  sg13g2_dlygate4sd2_1

* replica column
xrep    rbl  wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  vdda  vnw  0  gl_replica_column
xcolr   rbl  pre_n  0  0  rep  mode  vddp  0  gl_column
xsar    rbl  0  vddp  rnc  rep  vddp  0  gl_sense

* data columns, row 0 accessed and holding 0
* An idle cell meets the bitline only at T1, whose gate is at 0 and whose source
* is held at VDDA by the cell's closed loop when it stores 1. T1 alone keeps the
* bitline's junction, overlap and leakage load, so the other 15 cells are their
* T1 with its source on VDDA. A stored 1 leaks into the falling bitline and
* slows it, the worst idle data for the margin. Each bitline carries the wire of
* the drawn array's slowest column, less its coupling to the bitlines that fall
* with it.

xcol0   bl0   pre_n  wd_en  dq  sn0   mode  vddp  0  gl_column
xsa0    bl0   latch_en  vddp  q0   sn0   vddp  0  gl_sense
xdo0    do0   q0   vddp  0  sg13g2_inv_1
xcbl0   bl0   0  cparasitic c=10.0f
xc0_0   bl0   wl  vdda  0  vdda  vnw  0  gl_bitcell
xt0_1   bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_2   bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_3   bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_4   bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_5   bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_6   bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_7   bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_8   bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_9   bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_10  bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_11  bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_12  bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_13  bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_14  bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_15  bl0   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol1   bl1   pre_n  wd_en  dq  sn1   mode  vddp  0  gl_column
xsa1    bl1   latch_en  vddp  q1   sn1   vddp  0  gl_sense
xdo1    do1   q1   vddp  0  sg13g2_inv_1
xcbl1   bl1   0  cparasitic c=10.0f
xc1_0   bl1   wl  vdda  0  vdda  vnw  0  gl_bitcell
xt1_1   bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_2   bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_3   bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_4   bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_5   bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_6   bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_7   bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_8   bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_9   bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_10  bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_11  bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_12  bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_13  bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_14  bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_15  bl1   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol2   bl2   pre_n  wd_en  dq  sn2   mode  vddp  0  gl_column
xsa2    bl2   latch_en  vddp  q2   sn2   vddp  0  gl_sense
xdo2    do2   q2   vddp  0  sg13g2_inv_1
xcbl2   bl2   0  cparasitic c=10.0f
xc2_0   bl2   wl  vdda  0  vdda  vnw  0  gl_bitcell
xt2_1   bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_2   bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_3   bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_4   bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_5   bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_6   bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_7   bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_8   bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_9   bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_10  bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_11  bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_12  bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_13  bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_14  bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_15  bl2   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol3   bl3   pre_n  wd_en  dq  sn3   mode  vddp  0  gl_column
xsa3    bl3   latch_en  vddp  q3   sn3   vddp  0  gl_sense
xdo3    do3   q3   vddp  0  sg13g2_inv_1
xcbl3   bl3   0  cparasitic c=10.0f
xc3_0   bl3   wl  vdda  0  vdda  vnw  0  gl_bitcell
xt3_1   bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_2   bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_3   bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_4   bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_5   bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_6   bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_7   bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_8   bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_9   bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_10  bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_11  bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_12  bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_13  bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_14  bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt3_15  bl3   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol4   bl4   pre_n  wd_en  dq  sn4   mode  vddp  0  gl_column
xsa4    bl4   latch_en  vddp  q4   sn4   vddp  0  gl_sense
xdo4    do4   q4   vddp  0  sg13g2_inv_1
xcbl4   bl4   0  cparasitic c=10.0f
xc4_0   bl4   wl  vdda  0  vdda  vnw  0  gl_bitcell
xt4_1   bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_2   bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_3   bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_4   bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_5   bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_6   bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_7   bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_8   bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_9   bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_10  bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_11  bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_12  bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_13  bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_14  bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt4_15  bl4   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol5   bl5   pre_n  wd_en  dq  sn5   mode  vddp  0  gl_column
xsa5    bl5   latch_en  vddp  q5   sn5   vddp  0  gl_sense
xdo5    do5   q5   vddp  0  sg13g2_inv_1
xcbl5   bl5   0  cparasitic c=10.0f
xc5_0   bl5   wl  vdda  0  vdda  vnw  0  gl_bitcell
xt5_1   bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_2   bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_3   bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_4   bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_5   bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_6   bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_7   bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_8   bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_9   bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_10  bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_11  bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_12  bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_13  bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_14  bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt5_15  bl5   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol6   bl6   pre_n  wd_en  dq  sn6   mode  vddp  0  gl_column
xsa6    bl6   latch_en  vddp  q6   sn6   vddp  0  gl_sense
xdo6    do6   q6   vddp  0  sg13g2_inv_1
xcbl6   bl6   0  cparasitic c=10.0f
xc6_0   bl6   wl  vdda  0  vdda  vnw  0  gl_bitcell
xt6_1   bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_2   bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_3   bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_4   bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_5   bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_6   bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_7   bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_8   bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_9   bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_10  bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_11  bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_12  bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_13  bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_14  bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt6_15  bl6   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol7   bl7   pre_n  wd_en  dq  sn7   mode  vddp  0  gl_column
xsa7    bl7   latch_en  vddp  q7   sn7   vddp  0  gl_sense
xdo7    do7   q7   vddp  0  sg13g2_inv_1
xcbl7   bl7   0  cparasitic c=10.0f
xc7_0   bl7   wl  vdda  0  vdda  vnw  0  gl_bitcell
xt7_1   bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_2   bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_3   bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_4   bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_5   bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_6   bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_7   bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_8   bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_9   bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_10  bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_11  bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_12  bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_13  bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_14  bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt7_15  bl7   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol8   bl8   pre_n  wd_en  dq  sn8   mode  vddp  0  gl_column
xsa8    bl8   latch_en  vddp  q8   sn8   vddp  0  gl_sense
xdo8    do8   q8   vddp  0  sg13g2_inv_1
xcbl8   bl8   0  cparasitic c=10.0f
xc8_0   bl8   wl  vdda  0  vdda  vnw  0  gl_bitcell
xt8_1   bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_2   bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_3   bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_4   bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_5   bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_6   bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_7   bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_8   bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_9   bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_10  bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_11  bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_12  bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_13  bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_14  bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt8_15  bl8   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol9   bl9   pre_n  wd_en  dq  sn9   mode  vddp  0  gl_column
xsa9    bl9   latch_en  vddp  q9   sn9   vddp  0  gl_sense
xdo9    do9   q9   vddp  0  sg13g2_inv_1
xcbl9   bl9   0  cparasitic c=10.0f
xc9_0   bl9   wl  vdda  0  vdda  vnw  0  gl_bitcell
xt9_1   bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_2   bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_3   bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_4   bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_5   bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_6   bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_7   bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_8   bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_9   bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_10  bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_11  bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_12  bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_13  bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_14  bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt9_15  bl9   0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol10  bl10  pre_n  wd_en  dq  sn10  mode  vddp  0  gl_column
xsa10   bl10  latch_en  vddp  q10  sn10  vddp  0  gl_sense
xdo10   do10  q10  vddp  0  sg13g2_inv_1
xcbl10  bl10  0  cparasitic c=10.0f
xc10_0  bl10  wl  vdda  0  vdda  vnw  0  gl_bitcell
xt10_1  bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_2  bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_3  bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_4  bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_5  bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_6  bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_7  bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_8  bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_9  bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_10 bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_11 bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_12 bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_13 bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_14 bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt10_15 bl10  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol11  bl11  pre_n  wd_en  dq  sn11  mode  vddp  0  gl_column
xsa11   bl11  latch_en  vddp  q11  sn11  vddp  0  gl_sense
xdo11   do11  q11  vddp  0  sg13g2_inv_1
xcbl11  bl11  0  cparasitic c=10.0f
xc11_0  bl11  wl  vdda  0  vdda  vnw  0  gl_bitcell
xt11_1  bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_2  bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_3  bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_4  bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_5  bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_6  bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_7  bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_8  bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_9  bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_10 bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_11 bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_12 bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_13 bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_14 bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt11_15 bl11  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol12  bl12  pre_n  wd_en  dq  sn12  mode  vddp  0  gl_column
xsa12   bl12  latch_en  vddp  q12  sn12  vddp  0  gl_sense
xdo12   do12  q12  vddp  0  sg13g2_inv_1
xcbl12  bl12  0  cparasitic c=10.0f
xc12_0  bl12  wl  vdda  0  vdda  vnw  0  gl_bitcell
xt12_1  bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_2  bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_3  bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_4  bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_5  bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_6  bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_7  bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_8  bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_9  bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_10 bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_11 bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_12 bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_13 bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_14 bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt12_15 bl12  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol13  bl13  pre_n  wd_en  dq  sn13  mode  vddp  0  gl_column
xsa13   bl13  latch_en  vddp  q13  sn13  vddp  0  gl_sense
xdo13   do13  q13  vddp  0  sg13g2_inv_1
xcbl13  bl13  0  cparasitic c=10.0f
xc13_0  bl13  wl  vdda  0  vdda  vnw  0  gl_bitcell
xt13_1  bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_2  bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_3  bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_4  bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_5  bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_6  bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_7  bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_8  bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_9  bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_10 bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_11 bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_12 bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_13 bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_14 bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt13_15 bl13  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol14  bl14  pre_n  wd_en  dq  sn14  mode  vddp  0  gl_column
xsa14   bl14  latch_en  vddp  q14  sn14  vddp  0  gl_sense
xdo14   do14  q14  vddp  0  sg13g2_inv_1
xcbl14  bl14  0  cparasitic c=10.0f
xc14_0  bl14  wl  vdda  0  vdda  vnw  0  gl_bitcell
xt14_1  bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_2  bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_3  bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_4  bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_5  bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_6  bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_7  bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_8  bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_9  bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_10 bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_11 bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_12 bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_13 bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_14 bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt14_15 bl14  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

xcol15  bl15  pre_n  wd_en  dq  sn15  mode  vddp  0  gl_column
xsa15   bl15  latch_en  vddp  q15  sn15  vddp  0  gl_sense
xdo15   do15  q15  vddp  0  sg13g2_inv_1
xcbl15  bl15  0  cparasitic c=10.0f
xc15_0  bl15  wl  vdda  0  vdda  vnw  0  gl_bitcell
xt15_1  bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_2  bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_3  bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_4  bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_5  bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_6  bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_7  bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_8  bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_9  bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_10 bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_11 bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_12 bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_13 bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_14 bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u
xt15_15 bl15  0  vdda  0  sg13_lv_nmos  w=0.15u  l=0.35u

* accessed cells hold 0, output latches hold the last read of 1
.ic v(xc0_0.q)=0 v(xc0_0.qf)=0 v(xc0_0.qb)={supply} v(xc1_0.q)=0 v(xc1_0.qf)=0 v(xc1_0.qb)={supply}
.ic v(xc2_0.q)=0 v(xc2_0.qf)=0 v(xc2_0.qb)={supply} v(xc3_0.q)=0 v(xc3_0.qf)=0 v(xc3_0.qb)={supply}
.ic v(xc4_0.q)=0 v(xc4_0.qf)=0 v(xc4_0.qb)={supply} v(xc5_0.q)=0 v(xc5_0.qf)=0 v(xc5_0.qb)={supply}
.ic v(xc6_0.q)=0 v(xc6_0.qf)=0 v(xc6_0.qb)={supply} v(xc7_0.q)=0 v(xc7_0.qf)=0 v(xc7_0.qb)={supply}
.ic v(xc8_0.q)=0 v(xc8_0.qf)=0 v(xc8_0.qb)={supply} v(xc9_0.q)=0 v(xc9_0.qf)=0 v(xc9_0.qb)={supply}
.ic v(xc10_0.q)=0 v(xc10_0.qf)=0 v(xc10_0.qb)={supply} v(xc11_0.q)=0 v(xc11_0.qf)=0 v(xc11_0.qb)={supply}
.ic v(xc12_0.q)=0 v(xc12_0.qf)=0 v(xc12_0.qb)={supply} v(xc13_0.q)=0 v(xc13_0.qf)=0 v(xc13_0.qb)={supply}
.ic v(xc14_0.q)=0 v(xc14_0.qf)=0 v(xc14_0.qb)={supply} v(xc15_0.q)=0 v(xc15_0.qf)=0 v(xc15_0.qb)={supply}
.ic v(xsa0.store)=0 v(xsa1.store)=0 v(xsa2.store)=0 v(xsa3.store)=0 v(xsa4.store)=0 v(xsa5.store)=0 v(xsa6.store)=0 v(xsa7.store)=0
.ic v(xsa8.store)=0 v(xsa9.store)=0 v(xsa10.store)=0 v(xsa11.store)=0 v(xsa12.store)=0 v(xsa13.store)=0 v(xsa14.store)=0 v(xsa15.store)=0

.control
save v(wl) v(vddp) v(vdda) v(latch_en) v(rep) v(rbl) v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) v(sn7) v(sn8) v(sn9) v(sn10) v(sn11) v(sn12) v(sn13) v(sn14) v(sn15)
tran 5p $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
set wr_precision = 6
wrdata read_path_waves.txt v(wl) v(vddp) v(vdda) v(latch_en) v(rep) v(rbl) v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) v(sn7) v(sn8) v(sn9) v(sn10) v(sn11) v(sn12) v(sn13) v(sn14) v(sn15)
rusage all
.endc
.end
