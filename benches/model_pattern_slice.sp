gislatch model_pattern slice, one write and one read of word 10 in low-power mode

* -----------------------------------------------------------------------------
* model_pattern_slice.sp    phase edges, write and read of one word
* -----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/gl_replica_column.sp

* supplies, the macro's VDD pin at vlp
vsup    vdd_s   0  {vlp}
rsup    vdd_s   vdd  1
vwsup   vwwl_s  0  {vwwl}
rwsup   vwwl_s  vwwl 1
vbus    bus     0  {vlp}

* clock, write at 20 ns and read at 120 ns, 10 MHz
vclk_s  clk_s   0  pwl(0n 0 20n 0 20.1n {vlp} 70n {vlp} 70.1n 0 120n 0 120.1n {vlp} 170n {vlp} 170.1n 0)
rclk_s  clk_s   clk_r  50
xbclk   clk     clk_r  bus  0  sg13g2_buf_4

* write enable, dropped at the falling edge of the write cycle as the host does
vwe_s   we_s    0  pwl(0n {vlp} 70n {vlp} 70.1n 0)
rwe_s   we_s    we_r   50
xbwe    we      we_r   bus  0  sg13g2_buf_4

* static inputs, word 10 and data 0xAAAA
ven     en_s    0  {vlp}
ren     en_s    en     50
vsleep  sleep_s 0  0
rsleep  sleep_s sleep  50
vmode   mode_s  0  0
rmode   mode_s  mode   50
vhigh   high_s  0  {vlp}
rhigh   high_s  high   50
vlow    low_s   0  0
rlow    low_s   low    50

* -----------------------------------------------------------------------------
* Power, sequencer and the rows of word 10
* -----------------------------------------------------------------------------

xpower  clk sleep mode q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 dout0 dout1 dout2
+ dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 gclk iso
+ iso_n vdda vddp vnw vdd vwwl 0 gl_power

xseq    gclk iso_n en we low high low high low high low high low high low high low high low high
+ low high low high mode rep row0 row1 row2 row3 wlr wlw fbo wd_en pre_n latch_en dq0 dq1 dq2 dq3 dq4
+ dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vddp 0 gl_sequencer

* Rows 2, 6, 10 and 14 share read_a2, write_a2 and fb_a2, so they load the lines
* that move in this run. The other rows see only static predecode lines and are
* left out. The vdda detector of gl_rows holds hold low once both rails are up,
* so hold is tied low.
xpre    row0 row1 row2 row3 wlr wlw fbo read_a0 read_a1 read_a2 read_a3 write_a0 write_a1
+ write_a2 write_a3 fb_a0 fb_a1 fb_a2 fb_a3 blk0 blk1 blk2 blk3 vddp 0 gl_predecode
xrow2   read_a2 write_a2 fb_a2 blk0 iso iso_n hold wl2  w2  wb2  vddp vdda vwwl vnw 0 gl_row
xrow6   read_a2 write_a2 fb_a2 blk1 iso iso_n hold wl6  w6  wb6  vddp vdda vwwl vnw 0 gl_row
xrow10  read_a2 write_a2 fb_a2 blk2 iso iso_n hold wl10 w10 wb10 vddp vdda vwwl vnw 0 gl_row
xrow14  read_a2 write_a2 fb_a2 blk3 iso iso_n hold wl14 w14 wb14 vddp vdda vwwl vnw 0 gl_row
vhold   hold_s  0  0
rhold   hold_s  hold  50

* wire of the drawn array
xcwl10  wl10  0  cparasitic c=15.7f
xcw10   w10   0  cparasitic c=18.8f
xcwb10  wb10  0  cparasitic c=14.9f
xcwl2   wl2   0  cparasitic c=15.7f
xcwl6   wl6   0  cparasitic c=15.7f
xcwl14  wl14  0  cparasitic c=15.7f

* -----------------------------------------------------------------------------
* Replica column and its sense
* -----------------------------------------------------------------------------

* replica cells of the rows left out sit on a grounded wordline
xrep    rbl 0 0 wl2 0 0 0 wl6 0 0 0 wl10 0 0 0 wl14 0 vdda vdd 0 gl_replica_column
xcolr   rbl  pre_n  0  0  rep  mode  vddp  0  gl_column
xsar    rbl  0  iso_n  rnc  rep  vddp  0  gl_sense

* -----------------------------------------------------------------------------
* Word 10, every column with its periphery
* -----------------------------------------------------------------------------

* gl_column and gl_sense come from the drawn cells' extraction. The cells are the
* gl_bitcell schematic with the drawn array's wire loads, because a run on the
* flat extracted array costs about five times as much, over this bench's budget.
xcol0   bl0   pre_n  wd_en  dq0   sn0   mode  vddp  0  gl_column
xcol1   bl1   pre_n  wd_en  dq1   sn1   mode  vddp  0  gl_column
xcol2   bl2   pre_n  wd_en  dq2   sn2   mode  vddp  0  gl_column
xcol3   bl3   pre_n  wd_en  dq3   sn3   mode  vddp  0  gl_column
xcol4   bl4   pre_n  wd_en  dq4   sn4   mode  vddp  0  gl_column
xcol5   bl5   pre_n  wd_en  dq5   sn5   mode  vddp  0  gl_column
xcol6   bl6   pre_n  wd_en  dq6   sn6   mode  vddp  0  gl_column
xcol7   bl7   pre_n  wd_en  dq7   sn7   mode  vddp  0  gl_column
xcol8   bl8   pre_n  wd_en  dq8   sn8   mode  vddp  0  gl_column
xcol9   bl9   pre_n  wd_en  dq9   sn9   mode  vddp  0  gl_column
xcol10  bl10  pre_n  wd_en  dq10  sn10  mode  vddp  0  gl_column
xcol11  bl11  pre_n  wd_en  dq11  sn11  mode  vddp  0  gl_column
xcol12  bl12  pre_n  wd_en  dq12  sn12  mode  vddp  0  gl_column
xcol13  bl13  pre_n  wd_en  dq13  sn13  mode  vddp  0  gl_column
xcol14  bl14  pre_n  wd_en  dq14  sn14  mode  vddp  0  gl_column
xcol15  bl15  pre_n  wd_en  dq15  sn15  mode  vddp  0  gl_column

xsa0    bl0   latch_en  iso_n  q0   sn0   vddp  0  gl_sense
xsa1    bl1   latch_en  iso_n  q1   sn1   vddp  0  gl_sense
xsa2    bl2   latch_en  iso_n  q2   sn2   vddp  0  gl_sense
xsa3    bl3   latch_en  iso_n  q3   sn3   vddp  0  gl_sense
xsa4    bl4   latch_en  iso_n  q4   sn4   vddp  0  gl_sense
xsa5    bl5   latch_en  iso_n  q5   sn5   vddp  0  gl_sense
xsa6    bl6   latch_en  iso_n  q6   sn6   vddp  0  gl_sense
xsa7    bl7   latch_en  iso_n  q7   sn7   vddp  0  gl_sense
xsa8    bl8   latch_en  iso_n  q8   sn8   vddp  0  gl_sense
xsa9    bl9   latch_en  iso_n  q9   sn9   vddp  0  gl_sense
xsa10   bl10  latch_en  iso_n  q10  sn10  vddp  0  gl_sense
xsa11   bl11  latch_en  iso_n  q11  sn11  vddp  0  gl_sense
xsa12   bl12  latch_en  iso_n  q12  sn12  vddp  0  gl_sense
xsa13   bl13  latch_en  iso_n  q13  sn13  vddp  0  gl_sense
xsa14   bl14  latch_en  iso_n  q14  sn14  vddp  0  gl_sense
xsa15   bl15  latch_en  iso_n  q15  sn15  vddp  0  gl_sense

xc0     bl0   wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc1     bl1   wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc2     bl2   wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc3     bl3   wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc4     bl4   wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc5     bl5   wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc6     bl6   wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc7     bl7   wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc8     bl8   wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc9     bl9   wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc10    bl10  wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc11    bl11  wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc12    bl12  wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc13    bl13  wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc14    bl14  wl10  w10  wb10  vdda  vdd  0  gl_bitcell
xc15    bl15  wl10  w10  wb10  vdda  vdd  0  gl_bitcell

* bitline wire of the drawn array, 0.3 fF of it to each neighbour
* Bits 0 to 2 carry their coupling to each other, and the rest is lumped to
* ground. Bit 0 and bit 15 sit at the array's edge.
xcc01   bl0   bl1   cparasitic c=0.3f
xcc12   bl1   bl2   cparasitic c=0.3f
xcbl0   bl0   0  cparasitic c=8.84f
xcbl1   bl1   0  cparasitic c=9.66f
xcbl2   bl2   0  cparasitic c=9.96f
xcbl3   bl3   0  cparasitic c=10.26f
xcbl4   bl4   0  cparasitic c=10.26f
xcbl5   bl5   0  cparasitic c=10.26f
xcbl6   bl6   0  cparasitic c=10.26f
xcbl7   bl7   0  cparasitic c=10.26f
xcbl8   bl8   0  cparasitic c=10.26f
xcbl9   bl9   0  cparasitic c=10.26f
xcbl10  bl10  0  cparasitic c=10.26f
xcbl11  bl11  0  cparasitic c=10.26f
xcbl12  bl12  0  cparasitic c=10.26f
xcbl13  bl13  0  cparasitic c=10.26f
xcbl14  bl14  0  cparasitic c=10.26f
xcbl15  bl15  0  cparasitic c=9.14f

* idle cells of the slice, worst data for each bitline
* An idle cell meets its bitline only at T1, so each is its T1 with the gate at 0.
* Bit 1 reads 1 and its idle cells hold 0, which leak the bitline down. Bits 0
* and 2 read 0 and their idle cells hold 1, which leak into the falling bitline.
xt0_1   bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_2   bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_3   bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_4   bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_5   bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_6   bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_7   bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_8   bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_9   bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_10  bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_11  bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_12  bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_13  bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_14  bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt0_15  bl0  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u

xt1_1   bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_2   bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_3   bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_4   bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_5   bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_6   bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_7   bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_8   bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_9   bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_10  bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_11  bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_12  bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_13  bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_14  bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u
xt1_15  bl1  0  0    0  sg13_lv_nmos  w=0.15u  l=0.35u

xt2_1   bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_2   bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_3   bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_4   bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_5   bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_6   bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_7   bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_8   bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_9   bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_10  bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_11  bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_12  bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_13  bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_14  bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u
xt2_15  bl2  0  vdda 0  sg13_lv_nmos  w=0.15u  l=0.35u

* -----------------------------------------------------------------------------
* Output loads
* -----------------------------------------------------------------------------

xdl0    dl0   dout0   bus  0  sg13g2_inv_1
xcd0    dout0   0  cparasitic c=10f
xdl1    dl1   dout1   bus  0  sg13g2_inv_1
xcd1    dout1   0  cparasitic c=10f
xdl2    dl2   dout2   bus  0  sg13g2_inv_1
xcd2    dout2   0  cparasitic c=10f
xdl3    dl3   dout3   bus  0  sg13g2_inv_1
xcd3    dout3   0  cparasitic c=10f
xdl4    dl4   dout4   bus  0  sg13g2_inv_1
xcd4    dout4   0  cparasitic c=10f
xdl5    dl5   dout5   bus  0  sg13g2_inv_1
xcd5    dout5   0  cparasitic c=10f
xdl6    dl6   dout6   bus  0  sg13g2_inv_1
xcd6    dout6   0  cparasitic c=10f
xdl7    dl7   dout7   bus  0  sg13g2_inv_1
xcd7    dout7   0  cparasitic c=10f
xdl8    dl8   dout8   bus  0  sg13g2_inv_1
xcd8    dout8   0  cparasitic c=10f
xdl9    dl9   dout9   bus  0  sg13g2_inv_1
xcd9    dout9   0  cparasitic c=10f
xdl10   dl10  dout10  bus  0  sg13g2_inv_1
xcd10   dout10  0  cparasitic c=10f
xdl11   dl11  dout11  bus  0  sg13g2_inv_1
xcd11   dout11  0  cparasitic c=10f
xdl12   dl12  dout12  bus  0  sg13g2_inv_1
xcd12   dout12  0  cparasitic c=10f
xdl13   dl13  dout13  bus  0  sg13g2_inv_1
xcd13   dout13  0  cparasitic c=10f
xdl14   dl14  dout14  bus  0  sg13g2_inv_1
xcd14   dout14  0  cparasitic c=10f
xdl15   dl15  dout15  bus  0  sg13g2_inv_1
xcd15   dout15  0  cparasitic c=10f

* -----------------------------------------------------------------------------
* Start state
* -----------------------------------------------------------------------------

* iso_n low through the operating point holds the sequencer in reset, the rows
* idle and the output latches preset. Word 10 holds 0x5555.
.ic v(iso_n)=0
.ic v(xc0.q)={vlp} v(xc0.qf)={vlp} v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc1.qf)=0 v(xc1.qb)={vlp}
.ic v(xc2.q)={vlp} v(xc2.qf)={vlp} v(xc2.qb)=0
.ic v(xc3.q)=0 v(xc3.qf)=0 v(xc3.qb)={vlp}
.ic v(xc4.q)={vlp} v(xc4.qf)={vlp} v(xc4.qb)=0
.ic v(xc5.q)=0 v(xc5.qf)=0 v(xc5.qb)={vlp}
.ic v(xc6.q)={vlp} v(xc6.qf)={vlp} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qf)=0 v(xc7.qb)={vlp}
.ic v(xc8.q)={vlp} v(xc8.qf)={vlp} v(xc8.qb)=0
.ic v(xc9.q)=0 v(xc9.qf)=0 v(xc9.qb)={vlp}
.ic v(xc10.q)={vlp} v(xc10.qf)={vlp} v(xc10.qb)=0
.ic v(xc11.q)=0 v(xc11.qf)=0 v(xc11.qb)={vlp}
.ic v(xc12.q)={vlp} v(xc12.qf)={vlp} v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qf)=0 v(xc13.qb)={vlp}
.ic v(xc14.q)={vlp} v(xc14.qf)={vlp} v(xc14.qb)=0
.ic v(xc15.q)=0 v(xc15.qf)=0 v(xc15.qb)={vlp}

* step grid after the clock edges
* This source drives only its resistor. Its corners are breakpoints, so the step
* restarts every 0.5 ns for 12 ns after a rising edge and 4 ns after a falling
* one, and every 1 ns up to 30 ns after either. The register latches regenerate
* together after each edge, and a longer step across them stalls the run. The
* 1 ns grid also covers the release of isolation before the first edge, where a
* 5 ns step stalled at 11.6 ns at ss_cold.
vgrid   grid  0  pwl( 0n 0 1n 1m 2n 0 3n 1m 4n 0 5n 1m 6n 0 7n 1m 8n 0 9n 1m 10n 0 11n 1m 12n 0
+ 13n 1m 14n 0 15n 1m 16n 0 17n 1m 18n 0 19n 1m 20.5n 0 21n 1m 21.5n 0 22n 1m 22.5n 0 23n 1m 23.5n
+ 0 24n 1m 24.5n 0 25n 1m 25.5n 0 26n 1m 26.5n 0 27n 1m 27.5n 0 28n 1m 28.5n 0 29n 1m 29.5n 0 30n
+ 1m 30.5n 0 31n 1m 31.5n 0 32n 1m 33n 0 34n 1m 35n 0 36n 1m 37n 0 38n 1m 39n 0 40n 1m 41n 0 42n
+ 1m 43n 0 44n 1m 45n 0 46n 1m 47n 0 48n 1m 49n 0 50n 1m 70.5n 0 71n 1m 71.5n 0 72n 1m 72.5n 0 73n
+ 1m 73.5n 0 74n 1m 75n 0 76n 1m 77n 0 78n 1m 79n 0 80n 1m 81n 0 82n 1m 83n 0 84n 1m 85n 0 86n 1m
+ 87n 0 88n 1m 89n 0 90n 1m 91n 0 92n 1m 93n 0 94n 1m 95n 0 96n 1m 97n 0 98n 1m 99n 0 100n 1m
+ 120.5n 0 121n 1m 121.5n 0 122n 1m 122.5n 0 123n 1m 123.5n 0 124n 1m 124.5n 0 125n 1m 125.5n 0
+ 126n 1m 126.5n 0 127n 1m 127.5n 0 128n 1m 128.5n 0 129n 1m 129.5n 0 130n 1m 130.5n 0 131n 1m
+ 131.5n 0 132n 1m 133n 0 134n 1m 135n 0 136n 1m 137n 0 138n 1m 139n 0 140n 1m 141n 0 142n 1m 143n
+ 0 144n 1m 145n 0 146n 1m 147n 0 148n 1m 149n 0 150n 1m 170.5n 0 171n 1m 171.5n 0 172n 1m 172.5n
+ 0 173n 1m 173.5n 0 174n 1m 175n 0 176n 1m 177n 0 178n 1m 179n 0 180n 1m 181n 0 182n 1m 183n 0
+ 184n 1m 185n 0 186n 1m 187n 0 188n 1m 189n 0 190n 1m 191n 0 192n 1m 193n 0 194n 1m 195n 0 196n
+ 1m 197n 0 198n 1m 199n 0 200n 1m )
rgrid   grid  0  1meg

.option method=gear reltol=1e-3

.control
save v(clk) v(gclk) v(vdda) v(vddp) v(wlr) v(wlw) v(fbo) v(wl10) v(w10) v(wb10) v(pre_n) v(wd_en) v(latch_en) v(rep) v(rbl) v(bl0) v(bl1) v(bl2) v(sn0) v(sn1) v(sn2) v(q0) v(q1) v(q2) v(xc0.q) v(xc0.qf) v(xc1.q) v(xc1.qf) v(xc2.q) v(xc2.qf)
tran 10p 200n 0 5n
set wr_singlescale
set wr_vecnames
set wr_precision = 6
wrdata model_pattern_slice_waves.txt v(clk) v(gclk) v(vdda) v(vddp) v(wlr) v(wlw) v(fbo) v(wl10) v(w10) v(wb10) v(pre_n) v(wd_en) v(latch_en) v(rep) v(rbl) v(bl0) v(bl1) v(bl2) v(sn0) v(sn1) v(sn2) v(q0) v(q1) v(q2) v(xc0.q) v(xc0.qf) v(xc1.q) v(xc1.qf) v(xc2.q) v(xc2.qf)
rusage all
.endc
.end
