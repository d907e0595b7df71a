gislatch model clock bench, clock gate, sequencer phases and output path

* -----------------------------------------------------------------------------
* model_clock.sp   clock gate, sequencer phases and output path
* -----------------------------------------------------------------------------

.param supply = {supply_v}
.param modev  = {mode_v}

* supplies
vsup    sup    0  {supply}
rsup    sup    vdd  1
vwsup   vwwl_s 0  {vwwl}
rwsup   vwwl_s vwwl 1
vbus    bus    0  {supply}

* pins through bench buffers, a read of address 10 at the edge
vclk_s clk_s 0 pwl(0 0 {edge_ns}n 0 {edge_end_ns}n {supply} {fall_ns}n {supply} {fall_end_ns}n 0)
rclk_s clk_s clk_r 50
xbclk clk clk_r bus 0 sg13g2_buf_1
ven_s en_s 0 pwl(0 0 {input_ns}n 0 {input_end_ns}n {supply})
ren_s en_s en_r 50
xben en en_r bus 0 sg13g2_buf_1
vaddr1_s addr1_s 0 pwl(0 0 {input_ns}n 0 {input_end_ns}n {supply})
raddr1_s addr1_s addr1_r 50
xbaddr1 addr1 addr1_r bus 0 sg13g2_buf_1
vaddr3_s addr3_s 0 pwl(0 0 {input_ns}n 0 {input_end_ns}n {supply})
raddr3_s addr3_s addr3_r 50
xbaddr3 addr3 addr3_r bus 0 sg13g2_buf_1
vlo_s   lo_s   0  0
rlo_s   lo_s   lo_r  50
xbsleep sleep lo_r bus 0 sg13g2_buf_1
xbwe we lo_r bus 0 sg13g2_buf_1
xbaddr0 addr0 lo_r bus 0 sg13g2_buf_1
xbaddr2 addr2 lo_r bus 0 sg13g2_buf_1
xbdin0 din0 lo_r bus 0 sg13g2_buf_1
xbdin1 din1 lo_r bus 0 sg13g2_buf_1
xbdin2 din2 lo_r bus 0 sg13g2_buf_1
xbdin3 din3 lo_r bus 0 sg13g2_buf_1
xbdin4 din4 lo_r bus 0 sg13g2_buf_1
xbdin5 din5 lo_r bus 0 sg13g2_buf_1
xbdin6 din6 lo_r bus 0 sg13g2_buf_1
xbdin7 din7 lo_r bus 0 sg13g2_buf_1
xbdin8 din8 lo_r bus 0 sg13g2_buf_1
xbdin9 din9 lo_r bus 0 sg13g2_buf_1
xbdin10 din10 lo_r bus 0 sg13g2_buf_1
xbdin11 din11 lo_r bus 0 sg13g2_buf_1
xbdin12 din12 lo_r bus 0 sg13g2_buf_1
xbdin13 din13 lo_r bus 0 sg13g2_buf_1
xbdin14 din14 lo_r bus 0 sg13g2_buf_1
xbdin15 din15 lo_r bus 0 sg13g2_buf_1
vmode_s mode_s 0  {modev}
rmode_s mode_s mode_r  50
xbmode  mode   mode_r  bus 0 sg13g2_buf_1

* rep comes from a bench buffer at a set time, so that the latch enable is timed
* from its own edge.
vrep_s  rep_s  0  pwl(0 0 {rep_ns}n 0 {rep_end_ns}n {supply} {rep_fall_ns}n {supply} {rep_fall_end_ns}n 0)
rrep_s  rep_s  rep_r  50
xbrep   rep    rep_r  vddp 0 sg13g2_buf_2

* outputs into a gate and a wire, as in the macro benches
xld0   dl0   dout0   bus 0 sg13g2_inv_1
xcd0   dout0   0 cparasitic c=10f
xld1   dl1   dout1   bus 0 sg13g2_inv_1
xcd1   dout1   0 cparasitic c=10f
xld2   dl2   dout2   bus 0 sg13g2_inv_1
xcd2   dout2   0 cparasitic c=10f
xld3   dl3   dout3   bus 0 sg13g2_inv_1
xcd3   dout3   0 cparasitic c=10f
xld4   dl4   dout4   bus 0 sg13g2_inv_1
xcd4   dout4   0 cparasitic c=10f
xld5   dl5   dout5   bus 0 sg13g2_inv_1
xcd5   dout5   0 cparasitic c=10f
xld6   dl6   dout6   bus 0 sg13g2_inv_1
xcd6   dout6   0 cparasitic c=10f
xld7   dl7   dout7   bus 0 sg13g2_inv_1
xcd7   dout7   0 cparasitic c=10f
xld8   dl8   dout8   bus 0 sg13g2_inv_1
xcd8   dout8   0 cparasitic c=10f
xld9   dl9   dout9   bus 0 sg13g2_inv_1
xcd9   dout9   0 cparasitic c=10f
xld10  dl10  dout10  bus 0 sg13g2_inv_1
xcd10  dout10  0 cparasitic c=10f
xld11  dl11  dout11  bus 0 sg13g2_inv_1
xcd11  dout11  0 cparasitic c=10f
xld12  dl12  dout12  bus 0 sg13g2_inv_1
xcd12  dout12  0 cparasitic c=10f
xld13  dl13  dout13  bus 0 sg13g2_inv_1
xcd13  dout13  0 cparasitic c=10f
xld14  dl14  dout14  bus 0 sg13g2_inv_1
xcd14  dout14  0 cparasitic c=10f
xld15  dl15  dout15  bus 0 sg13g2_inv_1
xcd15  dout15  0 cparasitic c=10f

xpower clk sleep mode q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 dout0 dout1 dout2
+ dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 gclk iso
+ iso_n vdda vddp vnw vdd vwwl 0 gl_power
xinput en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10
+ din11 din12 din13 din14 din15 en_d we_d addr_d0 addr_d1 addr_d2 addr_d3 din_d0 din_d1 din_d2
+ din_d3 din_d4 din_d5 din_d6 din_d7 din_d8 din_d9 din_d10 din_d11 din_d12 din_d13 din_d14 din_d15
+ vddp 0 gl_input
xseq gclk iso_n en_d we_d addr_d0 addr_d1 addr_d2 addr_d3 din_d0 din_d1 din_d2 din_d3 din_d4
+ din_d5 din_d6 din_d7 din_d8 din_d9 din_d10 din_d11 din_d12 din_d13 din_d14 din_d15 mode rep row0
+ row1 row2 row3 wlr wlw fbo wd_en pre_n latch_en dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12
+ dq13 dq14 dq15 vddp 0 gl_sequencer

* The rows load the phases. Their wordlines carry the extracted array's wire
* and gate load in the core bench, not here.
xrows row0 row1 row2 row3 wlr wlw fbo iso iso_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 wb0 wb1 wb2 wb3
+ wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 vddp vdda vwwl vnw 0 gl_rows

* columns and senses on bitlines with no cells, so that every bit reads 1
xcol0   bl0   pre_n  wd_en  dq0   sn0   mode  vddp  0  gl_column
xsa0    bl0   latch_en iso_n  q0    sn0   vddp  0  gl_sense
xcol1   bl1   pre_n  wd_en  dq1   sn1   mode  vddp  0  gl_column
xsa1    bl1   latch_en iso_n  q1    sn1   vddp  0  gl_sense
xcol2   bl2   pre_n  wd_en  dq2   sn2   mode  vddp  0  gl_column
xsa2    bl2   latch_en iso_n  q2    sn2   vddp  0  gl_sense
xcol3   bl3   pre_n  wd_en  dq3   sn3   mode  vddp  0  gl_column
xsa3    bl3   latch_en iso_n  q3    sn3   vddp  0  gl_sense
xcol4   bl4   pre_n  wd_en  dq4   sn4   mode  vddp  0  gl_column
xsa4    bl4   latch_en iso_n  q4    sn4   vddp  0  gl_sense
xcol5   bl5   pre_n  wd_en  dq5   sn5   mode  vddp  0  gl_column
xsa5    bl5   latch_en iso_n  q5    sn5   vddp  0  gl_sense
xcol6   bl6   pre_n  wd_en  dq6   sn6   mode  vddp  0  gl_column
xsa6    bl6   latch_en iso_n  q6    sn6   vddp  0  gl_sense
xcol7   bl7   pre_n  wd_en  dq7   sn7   mode  vddp  0  gl_column
xsa7    bl7   latch_en iso_n  q7    sn7   vddp  0  gl_sense
xcol8   bl8   pre_n  wd_en  dq8   sn8   mode  vddp  0  gl_column
xsa8    bl8   latch_en iso_n  q8    sn8   vddp  0  gl_sense
xcol9   bl9   pre_n  wd_en  dq9   sn9   mode  vddp  0  gl_column
xsa9    bl9   latch_en iso_n  q9    sn9   vddp  0  gl_sense
xcol10  bl10  pre_n  wd_en  dq10  sn10  mode  vddp  0  gl_column
xsa10   bl10  latch_en iso_n  q10   sn10  vddp  0  gl_sense
xcol11  bl11  pre_n  wd_en  dq11  sn11  mode  vddp  0  gl_column
xsa11   bl11  latch_en iso_n  q11   sn11  vddp  0  gl_sense
xcol12  bl12  pre_n  wd_en  dq12  sn12  mode  vddp  0  gl_column
xsa12   bl12  latch_en iso_n  q12   sn12  vddp  0  gl_sense
xcol13  bl13  pre_n  wd_en  dq13  sn13  mode  vddp  0  gl_column
xsa13   bl13  latch_en iso_n  q13   sn13  vddp  0  gl_sense
xcol14  bl14  pre_n  wd_en  dq14  sn14  mode  vddp  0  gl_column
xsa14   bl14  latch_en iso_n  q14   sn14  vddp  0  gl_sense
xcol15  bl15  pre_n  wd_en  dq15  sn15  mode  vddp  0  gl_column
xsa15   bl15  latch_en iso_n  q15   sn15  vddp  0  gl_sense

.save v(clk) v(gclk) v(wlr) v(rep) v(latch_en) v(q0) v(dout0) v(vdd)

* From the operating point of the idle macro with the sequencer in reset, as the
* macro benches start.
.ic v(iso_n)=0

* The mode shifter of the well switch holds either state, and at ss_cold the
* operating point found neither, so it starts in the state of the mode.
.ic v(xpower.xwell.ls_a)={modev > 0 ? 0 : vwwl} v(xpower.xwell.ls_b)={modev > 0 ? vwwl : 0}

* Shunts of 1 pS and 1 TOhm on every node let the operating point converge at
* 0.7 V at ss_cold and fs_hot, where gmin and source stepping failed without them.
.option method=gear reltol=5e-4 gshunt=1e-12 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
set wr_precision = 7
tran 10p {stop_ns}n 0 {tmax_ns}n
rusage all
wrdata model_clock_waves.txt v(clk) v(gclk) v(wlr) v(rep) v(latch_en) v(q0) v(dout0) v(vdd)
.endc
.end
