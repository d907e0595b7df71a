gislatch pin timing bench, setup and hold of the inputs at the CLK pin

* -----------------------------------------------------------------------------
* pin_timing.sp    input setup and hold at the CLK pin
* -----------------------------------------------------------------------------
.param lp      = 0
.param supply  = {vdd*(1-lp) + vlp*lp}
.param period  = 8n
.param step    = 60p
.param first   = -1500p

* Each input toggles once every period plus step, so its change moves 60 ps
* later against each clock edge, from 1.5 ns before the edge to 0.3 ns after.

* supplies
vsup    vsup_s  0  {supply}
rsup    vsup_s  vdd  1
vwsup   vwsup_s 0  {vwwl}
rwsup   vwsup_s vwwl 1
vbus    bus     0  {supply}

* clock, sleep and mode pins
vclk    clk_s   0  pulse(0 {supply} {5n-50p} 100p 100p {period/2-100p} {period})
xbclk   clk     clk_s   bus 0  sg13g2_buf_1
vmode   mode_s  0  {(1-lp)*supply}
xbmode  mode    mode_s  bus 0  sg13g2_buf_1

* inputs, a and b toggle in opposite directions
va      a_s     0  pulse(0 {supply} {5n-50p+first} 100p 100p {period+step-100p} {2*(period+step)})
vb      b_s     0  pulse({supply} 0 {5n-50p+first} 100p 100p {period+step-100p} {2*(period+step)})
xba     a       a_s     bus 0  sg13g2_buf_4
xbb     b       b_s     bus 0  sg13g2_buf_4

* power block, awake, outputs unused
xpower  clk 0 mode 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 do10 do11 do12 do13 do14 do15
+       gclk iso iso_n vdda vddp vnw vdd vwwl 0 gl_power
xcvdda  vdda  0  cparasitic c=1p
xcvddp  vddp  0  cparasitic c=1p

* input delay, en and addr0 and din0 on a, we and addr1 and din1 on b
xinput  a b a b 0 0 a b 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       en_d we_d ad0 ad1 ad2 ad3 dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10 dd11
+       dd12 dd13 dd14 dd15 vddp 0 gl_input

* sequencer, rep held high so that reads would latch
xseq    gclk iso_n en_d we_d ad0 ad1 ad2 ad3 dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9
+       dd10 dd11 dd12 dd13 dd14 dd15 mode vddp row0 row1 row2 row3 wlr wlw fbo wd_en
+       pre_n le dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+       vddp 0 gl_sequencer

* output loads
xcwlr   wlr    0  cparasitic  c=40f    ; 16 row gates and wire
xcwlw   wlw    0  cparasitic  c=40f
xcfbo   fbo    0  cparasitic  c=40f
xcwd    wd_en  0  cparasitic  c=60f    ; 17 write drivers and wire
xcpre   pre_n  0  cparasitic  c=80f    ; 17 precharge gates and wire
xcle    le     0  cparasitic  c=50f    ; 17 output latches and wire
xcrow0  row0   0  cparasitic  c=10f    ; predecoder inputs
xcrow1  row1   0  cparasitic  c=10f
xcdq0   dq0    0  cparasitic  c=8f     ; one write driver
xcdq1   dq1    0  cparasitic  c=8f

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set wr_precision = 6
save v(clk) v(vdd) v(a) v(b) v(gclk) v(en_d) v(row0) v(row1) v(dq0) v(dq1) v(xseq.en_q) v(xseq.we_q) v(xseq.ck_access)
tran 10p 257n 0 100p
rusage all
wrdata pin_timing_waves.txt v(clk) v(vdd) v(a) v(b) v(gclk) v(en_d) v(row0) v(row1) v(dq0) v(dq1) v(xseq.en_q) v(xseq.we_q) v(xseq.ck_access)
.endc
.end
