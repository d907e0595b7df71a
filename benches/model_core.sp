gislatch model core bench, bitline loads, read currents and wordline

* -----------------------------------------------------------------------------
* model_core.sp    bitline loads, read currents and wordline of the core
* -----------------------------------------------------------------------------

.param supply = {supply_v}
.param wellv  = {well_v}
.param modev  = {mode_v}
.param low    = {0.25 * supply}

* supplies
vsup    sup    0  {supply}
rsup    sup    vddp  1
vsupa   supa   0  {supply}
rsupa   supa   vdda  1
vsupn   supn   0  {wellv}
rsupn   supn   vnw   1
vsupd   supd   0  {supply}
rsupd   supd   vdd   1
vwsup   vwwl_s 0  {vwwl}
rwsup   vwwl_s vwwl  1
vbus    bus    0  {supply}

* row controls as the sequencer drives them, address 10
vlo_s   lo_s   0  0
rlo_s   lo_s   lo_r  50
vhi_s   hi_s   0  {supply}
rhi_s   hi_s   hi_r  50
xbrow0  row0   lo_r  bus 0 sg13g2_buf_1
xbrow1  row1   hi_r  bus 0 sg13g2_buf_1
xbrow2  row2   lo_r  bus 0 sg13g2_buf_1
xbrow3  row3   hi_r  bus 0 sg13g2_buf_1
xbwlw   wlw    lo_r  bus 0 sg13g2_buf_4
xbfbo   fbo    lo_r  bus 0 sg13g2_buf_4
xbiso   iso    lo_r  bus 0 sg13g2_buf_4
xbison  iso_n  hi_r  bus 0 sg13g2_buf_4
xbmode  mode   mode_r  bus 0 sg13g2_buf_1
vmode_s mode_s 0  {modev}
rmode_s mode_s mode_r  50

* read wordline enable, through the sequencer's wlr driver
vwlr_s  wlr_s  0  pwl(0 0 {wlr_ns}n 0 {wlr_end_ns}n {supply})
rwlr_s  wlr_s  wlr_r  50
xbwlr   wlr    wlr_r  bus 0 sg13g2_buf_4

* precharge, write drivers and latch enable idle
xbpre   pre_n  hi_r  bus 0 sg13g2_buf_8
xbwd    wd_en  lo_r  bus 0 sg13g2_buf_4
xbdq    dq     lo_r  bus 0 sg13g2_buf_1
xble    latch_en lo_r  bus 0 sg13g2_buf_4

xrows   row0 row1 row2 row3 wlr wlw fbo iso iso_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 vddp vdda vwwl vnw 0 gl_rows

xarray  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 vdda vdd 0 gl_array

* columns and senses as in the macro, each output into its next gate
xcol0   bl0   pre_n  wd_en  dq  sn0   mode  vddp  0  gl_column
xsa0    bl0   latch_en iso_n  q0   sn0   vddp  0  gl_sense
xdo0    q0    iso_n  do0   vdd  0  gl_dout
xcol1   bl1   pre_n  wd_en  dq  sn1   mode  vddp  0  gl_column
xsa1    bl1   latch_en iso_n  q1   sn1   vddp  0  gl_sense
xdo1    q1    iso_n  do1   vdd  0  gl_dout
xcol2   bl2   pre_n  wd_en  dq  sn2   mode  vddp  0  gl_column
xsa2    bl2   latch_en iso_n  q2   sn2   vddp  0  gl_sense
xdo2    q2    iso_n  do2   vdd  0  gl_dout
xcol3   bl3   pre_n  wd_en  dq  sn3   mode  vddp  0  gl_column
xsa3    bl3   latch_en iso_n  q3   sn3   vddp  0  gl_sense
xdo3    q3    iso_n  do3   vdd  0  gl_dout
xcol4   bl4   pre_n  wd_en  dq  sn4   mode  vddp  0  gl_column
xsa4    bl4   latch_en iso_n  q4   sn4   vddp  0  gl_sense
xdo4    q4    iso_n  do4   vdd  0  gl_dout
xcol5   bl5   pre_n  wd_en  dq  sn5   mode  vddp  0  gl_column
xsa5    bl5   latch_en iso_n  q5   sn5   vddp  0  gl_sense
xdo5    q5    iso_n  do5   vdd  0  gl_dout
xcol6   bl6   pre_n  wd_en  dq  sn6   mode  vddp  0  gl_column
xsa6    bl6   latch_en iso_n  q6   sn6   vddp  0  gl_sense
xdo6    q6    iso_n  do6   vdd  0  gl_dout
xcol7   bl7   pre_n  wd_en  dq  sn7   mode  vddp  0  gl_column
xsa7    bl7   latch_en iso_n  q7   sn7   vddp  0  gl_sense
xdo7    q7    iso_n  do7   vdd  0  gl_dout
xcol8   bl8   pre_n  wd_en  dq  sn8   mode  vddp  0  gl_column
xsa8    bl8   latch_en iso_n  q8   sn8   vddp  0  gl_sense
xdo8    q8    iso_n  do8   vdd  0  gl_dout
xcol9   bl9   pre_n  wd_en  dq  sn9   mode  vddp  0  gl_column
xsa9    bl9   latch_en iso_n  q9   sn9   vddp  0  gl_sense
xdo9    q9    iso_n  do9   vdd  0  gl_dout
xcol10  bl10  pre_n  wd_en  dq  sn10  mode  vddp  0  gl_column
xsa10   bl10  latch_en iso_n  q10  sn10  vddp  0  gl_sense
xdo10   q10   iso_n  do10  vdd  0  gl_dout
xcol11  bl11  pre_n  wd_en  dq  sn11  mode  vddp  0  gl_column
xsa11   bl11  latch_en iso_n  q11  sn11  vddp  0  gl_sense
xdo11   q11   iso_n  do11  vdd  0  gl_dout
xcol12  bl12  pre_n  wd_en  dq  sn12  mode  vddp  0  gl_column
xsa12   bl12  latch_en iso_n  q12  sn12  vddp  0  gl_sense
xdo12   q12   iso_n  do12  vdd  0  gl_dout
xcol13  bl13  pre_n  wd_en  dq  sn13  mode  vddp  0  gl_column
xsa13   bl13  latch_en iso_n  q13  sn13  vddp  0  gl_sense
xdo13   q13   iso_n  do13  vdd  0  gl_dout
xcol14  bl14  pre_n  wd_en  dq  sn14  mode  vddp  0  gl_column
xsa14   bl14  latch_en iso_n  q14  sn14  vddp  0  gl_sense
xdo14   q14   iso_n  do14  vdd  0  gl_dout
xcol15  bl15  pre_n  wd_en  dq  sn15  mode  vddp  0  gl_column
xsa15   bl15  latch_en iso_n  q15  sn15  vddp  0  gl_sense
xdo15   q15   iso_n  do15  vdd  0  gl_dout
xcolr   rbl    pre_n  0      0   rep   mode  vddp  0  gl_column
xsar    rbl    0      iso_n  rnc rep   vddp  0  gl_sense
xrepld  le_int rep    hi_r   hi_r  vddp  0  sg13g2_and3_1

* Every bitline follows the same forced ramp, once with the wordline low and once
* with it high. The capacitive currents of the two ramps are equal, so their
* difference is the read current, and bitlines that fall together share no
* coupling, as in a read of 0.
vbl0   fbl0   0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl0   fbl0   bl0   50
vbl1   fbl1   0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl1   fbl1   bl1   50
vbl2   fbl2   0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl2   fbl2   bl2   50
vbl3   fbl3   0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl3   fbl3   bl3   50
vbl4   fbl4   0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl4   fbl4   bl4   50
vbl5   fbl5   0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl5   fbl5   bl5   50
vbl6   fbl6   0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl6   fbl6   bl6   50
vbl7   fbl7   0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl7   fbl7   bl7   50
vbl8   fbl8   0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl8   fbl8   bl8   50
vbl9   fbl9   0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl9   fbl9   bl9   50
vbl10  fbl10  0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl10  fbl10  bl10  50
vbl11  fbl11  0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl11  fbl11  bl11  50
vbl12  fbl12  0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl12  fbl12  bl12  50
vbl13  fbl13  0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl13  fbl13  bl13  50
vbl14  fbl14  0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl14  fbl14  bl14  50
vbl15  fbl15  0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rbl15  fbl15  bl15  50
vrbl   frbl   0  pwl(0 {supply} {ramp_a_ns}n {supply} {ramp_a_low_ns}n {low} {ramp_a_back_ns}n {low} {ramp_a_end_ns}n {supply} {ramp_b_ns}n {supply} {ramp_b_low_ns}n {low})
rrbl   frbl   rbl   50

* the read word holds 0, every other cell too
.ic v(xarray.xc0_0_q)=0 v(xarray.xc0_1_q)=0 v(xarray.xc0_2_q)=0 v(xarray.xc0_3_q)=0
+ v(xarray.xc0_4_q)=0 v(xarray.xc0_5_q)=0 v(xarray.xc0_6_q)=0 v(xarray.xc0_7_q)=0
+ v(xarray.xc0_8_q)=0 v(xarray.xc0_9_q)=0 v(xarray.xc0_10_q)=0 v(xarray.xc0_11_q)=0
+ v(xarray.xc0_12_q)=0 v(xarray.xc0_13_q)=0 v(xarray.xc0_14_q)=0 v(xarray.xc0_15_q)=0
+ v(xarray.xc1_0_q)=0 v(xarray.xc1_1_q)=0 v(xarray.xc1_2_q)=0 v(xarray.xc1_3_q)=0
+ v(xarray.xc1_4_q)=0 v(xarray.xc1_5_q)=0 v(xarray.xc1_6_q)=0 v(xarray.xc1_7_q)=0
+ v(xarray.xc1_8_q)=0 v(xarray.xc1_9_q)=0 v(xarray.xc1_10_q)=0 v(xarray.xc1_11_q)=0
+ v(xarray.xc1_12_q)=0 v(xarray.xc1_13_q)=0 v(xarray.xc1_14_q)=0 v(xarray.xc1_15_q)=0
+ v(xarray.xc2_0_q)=0 v(xarray.xc2_1_q)=0 v(xarray.xc2_2_q)=0 v(xarray.xc2_3_q)=0
+ v(xarray.xc2_4_q)=0 v(xarray.xc2_5_q)=0 v(xarray.xc2_6_q)=0 v(xarray.xc2_7_q)=0
+ v(xarray.xc2_8_q)=0 v(xarray.xc2_9_q)=0 v(xarray.xc2_10_q)=0 v(xarray.xc2_11_q)=0
+ v(xarray.xc2_12_q)=0 v(xarray.xc2_13_q)=0 v(xarray.xc2_14_q)=0 v(xarray.xc2_15_q)=0
+ v(xarray.xc3_0_q)=0 v(xarray.xc3_1_q)=0 v(xarray.xc3_2_q)=0 v(xarray.xc3_3_q)=0
+ v(xarray.xc3_4_q)=0 v(xarray.xc3_5_q)=0 v(xarray.xc3_6_q)=0 v(xarray.xc3_7_q)=0
+ v(xarray.xc3_8_q)=0 v(xarray.xc3_9_q)=0 v(xarray.xc3_10_q)=0 v(xarray.xc3_11_q)=0
+ v(xarray.xc3_12_q)=0 v(xarray.xc3_13_q)=0 v(xarray.xc3_14_q)=0 v(xarray.xc3_15_q)=0
+ v(xarray.xc4_0_q)=0 v(xarray.xc4_1_q)=0 v(xarray.xc4_2_q)=0 v(xarray.xc4_3_q)=0
+ v(xarray.xc4_4_q)=0 v(xarray.xc4_5_q)=0 v(xarray.xc4_6_q)=0 v(xarray.xc4_7_q)=0
+ v(xarray.xc4_8_q)=0 v(xarray.xc4_9_q)=0 v(xarray.xc4_10_q)=0 v(xarray.xc4_11_q)=0
+ v(xarray.xc4_12_q)=0 v(xarray.xc4_13_q)=0 v(xarray.xc4_14_q)=0 v(xarray.xc4_15_q)=0
+ v(xarray.xc5_0_q)=0 v(xarray.xc5_1_q)=0 v(xarray.xc5_2_q)=0 v(xarray.xc5_3_q)=0
+ v(xarray.xc5_4_q)=0 v(xarray.xc5_5_q)=0 v(xarray.xc5_6_q)=0 v(xarray.xc5_7_q)=0
+ v(xarray.xc5_8_q)=0 v(xarray.xc5_9_q)=0 v(xarray.xc5_10_q)=0 v(xarray.xc5_11_q)=0
+ v(xarray.xc5_12_q)=0 v(xarray.xc5_13_q)=0 v(xarray.xc5_14_q)=0 v(xarray.xc5_15_q)=0
+ v(xarray.xc6_0_q)=0 v(xarray.xc6_1_q)=0 v(xarray.xc6_2_q)=0 v(xarray.xc6_3_q)=0
+ v(xarray.xc6_4_q)=0 v(xarray.xc6_5_q)=0 v(xarray.xc6_6_q)=0 v(xarray.xc6_7_q)=0
+ v(xarray.xc6_8_q)=0 v(xarray.xc6_9_q)=0 v(xarray.xc6_10_q)=0 v(xarray.xc6_11_q)=0
+ v(xarray.xc6_12_q)=0 v(xarray.xc6_13_q)=0 v(xarray.xc6_14_q)=0 v(xarray.xc6_15_q)=0
+ v(xarray.xc7_0_q)=0 v(xarray.xc7_1_q)=0 v(xarray.xc7_2_q)=0 v(xarray.xc7_3_q)=0
+ v(xarray.xc7_4_q)=0 v(xarray.xc7_5_q)=0 v(xarray.xc7_6_q)=0 v(xarray.xc7_7_q)=0
+ v(xarray.xc7_8_q)=0 v(xarray.xc7_9_q)=0 v(xarray.xc7_10_q)=0 v(xarray.xc7_11_q)=0
+ v(xarray.xc7_12_q)=0 v(xarray.xc7_13_q)=0 v(xarray.xc7_14_q)=0 v(xarray.xc7_15_q)=0
+ v(xarray.xc8_0_q)=0 v(xarray.xc8_1_q)=0 v(xarray.xc8_2_q)=0 v(xarray.xc8_3_q)=0
+ v(xarray.xc8_4_q)=0 v(xarray.xc8_5_q)=0 v(xarray.xc8_6_q)=0 v(xarray.xc8_7_q)=0
+ v(xarray.xc8_8_q)=0 v(xarray.xc8_9_q)=0 v(xarray.xc8_10_q)=0 v(xarray.xc8_11_q)=0
+ v(xarray.xc8_12_q)=0 v(xarray.xc8_13_q)=0 v(xarray.xc8_14_q)=0 v(xarray.xc8_15_q)=0
+ v(xarray.xc9_0_q)=0 v(xarray.xc9_1_q)=0 v(xarray.xc9_2_q)=0 v(xarray.xc9_3_q)=0
+ v(xarray.xc9_4_q)=0 v(xarray.xc9_5_q)=0 v(xarray.xc9_6_q)=0 v(xarray.xc9_7_q)=0
+ v(xarray.xc9_8_q)=0 v(xarray.xc9_9_q)=0 v(xarray.xc9_10_q)=0 v(xarray.xc9_11_q)=0
+ v(xarray.xc9_12_q)=0 v(xarray.xc9_13_q)=0 v(xarray.xc9_14_q)=0 v(xarray.xc9_15_q)=0
+ v(xarray.xc10_0_q)=0 v(xarray.xc10_1_q)=0 v(xarray.xc10_2_q)=0 v(xarray.xc10_3_q)=0
+ v(xarray.xc10_4_q)=0 v(xarray.xc10_5_q)=0 v(xarray.xc10_6_q)=0 v(xarray.xc10_7_q)=0
+ v(xarray.xc10_8_q)=0 v(xarray.xc10_9_q)=0 v(xarray.xc10_10_q)=0 v(xarray.xc10_11_q)=0
+ v(xarray.xc10_12_q)=0 v(xarray.xc10_13_q)=0 v(xarray.xc10_14_q)=0 v(xarray.xc10_15_q)=0
+ v(xarray.xc11_0_q)=0 v(xarray.xc11_1_q)=0 v(xarray.xc11_2_q)=0 v(xarray.xc11_3_q)=0
+ v(xarray.xc11_4_q)=0 v(xarray.xc11_5_q)=0 v(xarray.xc11_6_q)=0 v(xarray.xc11_7_q)=0
+ v(xarray.xc11_8_q)=0 v(xarray.xc11_9_q)=0 v(xarray.xc11_10_q)=0 v(xarray.xc11_11_q)=0
+ v(xarray.xc11_12_q)=0 v(xarray.xc11_13_q)=0 v(xarray.xc11_14_q)=0 v(xarray.xc11_15_q)=0
+ v(xarray.xc12_0_q)=0 v(xarray.xc12_1_q)=0 v(xarray.xc12_2_q)=0 v(xarray.xc12_3_q)=0
+ v(xarray.xc12_4_q)=0 v(xarray.xc12_5_q)=0 v(xarray.xc12_6_q)=0 v(xarray.xc12_7_q)=0
+ v(xarray.xc12_8_q)=0 v(xarray.xc12_9_q)=0 v(xarray.xc12_10_q)=0 v(xarray.xc12_11_q)=0
+ v(xarray.xc12_12_q)=0 v(xarray.xc12_13_q)=0 v(xarray.xc12_14_q)=0 v(xarray.xc12_15_q)=0
+ v(xarray.xc13_0_q)=0 v(xarray.xc13_1_q)=0 v(xarray.xc13_2_q)=0 v(xarray.xc13_3_q)=0
+ v(xarray.xc13_4_q)=0 v(xarray.xc13_5_q)=0 v(xarray.xc13_6_q)=0 v(xarray.xc13_7_q)=0
+ v(xarray.xc13_8_q)=0 v(xarray.xc13_9_q)=0 v(xarray.xc13_10_q)=0 v(xarray.xc13_11_q)=0
+ v(xarray.xc13_12_q)=0 v(xarray.xc13_13_q)=0 v(xarray.xc13_14_q)=0 v(xarray.xc13_15_q)=0
+ v(xarray.xc14_0_q)=0 v(xarray.xc14_1_q)=0 v(xarray.xc14_2_q)=0 v(xarray.xc14_3_q)=0
+ v(xarray.xc14_4_q)=0 v(xarray.xc14_5_q)=0 v(xarray.xc14_6_q)=0 v(xarray.xc14_7_q)=0
+ v(xarray.xc14_8_q)=0 v(xarray.xc14_9_q)=0 v(xarray.xc14_10_q)=0 v(xarray.xc14_11_q)=0
+ v(xarray.xc14_12_q)=0 v(xarray.xc14_13_q)=0 v(xarray.xc14_14_q)=0 v(xarray.xc14_15_q)=0
+ v(xarray.xc15_0_q)=0 v(xarray.xc15_1_q)=0 v(xarray.xc15_2_q)=0 v(xarray.xc15_3_q)=0
+ v(xarray.xc15_4_q)=0 v(xarray.xc15_5_q)=0 v(xarray.xc15_6_q)=0 v(xarray.xc15_7_q)=0
+ v(xarray.xc15_8_q)=0 v(xarray.xc15_9_q)=0 v(xarray.xc15_10_q)=0 v(xarray.xc15_11_q)=0
+ v(xarray.xc15_12_q)=0 v(xarray.xc15_13_q)=0 v(xarray.xc15_14_q)=0 v(xarray.xc15_15_q)=0

.save v(wlr) v(wl10) v(rbl) i(vrbl) v(sn0) v(bl0) v(bl1) v(bl2)
+ v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10)
+ v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) i(vbl0) i(vbl1) i(vbl2)
+ i(vbl3) i(vbl4) i(vbl5) i(vbl6) i(vbl7) i(vbl8) i(vbl9) i(vbl10)
+ i(vbl11) i(vbl12) i(vbl13) i(vbl14) i(vbl15)

.option method=gear reltol=5e-4

.control
set wr_singlescale
set wr_vecnames
set wr_precision = 7
tran 10p {stop_ns}n 0 {tmax_ns}n
rusage all
wrdata model_core_waves.txt v(wlr) v(wl10) v(rbl) i(vrbl) v(sn0) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) i(vbl0) i(vbl1) i(vbl2) i(vbl3) i(vbl4) i(vbl5) i(vbl6) i(vbl7) i(vbl8) i(vbl9) i(vbl10) i(vbl11) i(vbl12) i(vbl13) i(vbl14) i(vbl15)
.endc
.end
