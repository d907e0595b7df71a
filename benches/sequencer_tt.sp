sequencer phases, fast mode at 100 MHz
* -----------------------------------------------------------------------------
* sequencer_tt.sp    sequencer phases, fast mode at 100 MHz
* -----------------------------------------------------------------------------
.param supply = {vdd}
.param period = 10n
.param fastmode = 1

* supplies
vperiph  psource  0       {supply}
rperiph  psource  vddp    1
vinput   vin      0       {supply}

* stimulus
* Cycles from the edge at 1 period: write, read, idle, read, write, idle.
vclk   sclk   0  pulse(0 {supply} {period-50p} 100p 100p {period/2-100p} {period})
vrst   srst   0  pwl(0 0  {0.3*period} 0  {0.3*period+100p} {supply})
ven    sen    0  pwl(0 0  {0.7*period} 0  {0.7*period+100p} {supply}
+                  {2.7*period} {supply}  {2.7*period+100p} 0
+                  {3.7*period} 0  {3.7*period+100p} {supply}
+                  {5.7*period} {supply}  {5.7*period+100p} 0)
vwe    swe    0  pwl(0 0  {0.7*period} 0  {0.7*period+100p} {supply}
+                  {1.7*period} {supply}  {1.7*period+100p} 0
+                  {2.7*period} 0  {2.7*period+100p} {supply}
+                  {3.7*period} {supply}  {3.7*period+100p} 0
+                  {4.7*period} 0  {4.7*period+100p} {supply}
+                  {5.7*period} {supply}  {5.7*period+100p} 0)
va0    sa0    0  pwl(0 0  {0.7*period} 0  {0.7*period+100p} {supply}
+                  {2.7*period} {supply}  {2.7*period+100p} 0
+                  {4.7*period} 0  {4.7*period+100p} {supply})
va1    sa1    0  pwl(0 0  {2.7*period} 0  {2.7*period+100p} {supply})
va2    sa2    0  pwl(0 0  {0.7*period} 0  {0.7*period+100p} {supply}
+                  {2.7*period} {supply}  {2.7*period+100p} 0)
va3    sa3    0  pwl(0 0  {2.7*period} 0  {2.7*period+100p} {supply}
+                  {4.7*period} {supply}  {4.7*period+100p} 0)
vdeven sdeven 0  pwl(0 0  {0.7*period} 0  {0.7*period+100p} {supply}
+                  {2.7*period} {supply}  {2.7*period+100p} 0)
vdodd  sdodd  0  pwl(0 0  {2.7*period} 0  {2.7*period+100p} {supply})
vmode  smode  0  {fastmode*supply}

* input buffers
xbclk  clk    sclk   vin 0  sg13g2_buf_1
xbrst  rst_n  srst   vin 0  sg13g2_buf_1
xben   en     sen    vin 0  sg13g2_buf_1
xbwe   we     swe    vin 0  sg13g2_buf_1
xba0   a0     sa0    vin 0  sg13g2_buf_1
xba1   a1     sa1    vin 0  sg13g2_buf_1
xba2   a2     sa2    vin 0  sg13g2_buf_1
xba3   a3     sa3    vin 0  sg13g2_buf_1
xbmode mode   smode  vin 0  sg13g2_buf_1
xbd0   d0     sdeven vin 0  sg13g2_buf_1
xbd1   d1     sdodd  vin 0  sg13g2_buf_1
xbd2   d2     sdeven vin 0  sg13g2_buf_1
xbd3   d3     sdodd  vin 0  sg13g2_buf_1
xbd4   d4     sdeven vin 0  sg13g2_buf_1
xbd5   d5     sdodd  vin 0  sg13g2_buf_1
xbd6   d6     sdeven vin 0  sg13g2_buf_1
xbd7   d7     sdodd  vin 0  sg13g2_buf_1
xbd8   d8     sdeven vin 0  sg13g2_buf_1
xbd9   d9     sdodd  vin 0  sg13g2_buf_1
xbd10  d10    sdeven vin 0  sg13g2_buf_1
xbd11  d11    sdodd  vin 0  sg13g2_buf_1
xbd12  d12    sdeven vin 0  sg13g2_buf_1
xbd13  d13    sdodd  vin 0  sg13g2_buf_1
xbd14  d14    sdeven vin 0  sg13g2_buf_1
xbd15  d15    sdodd  vin 0  sg13g2_buf_1

* sequencer
xseq clk rst_n en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+    mode rep row0 row1 row2 row3 wlr wlw fbo wd_en pre_n latch
+    dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vddp 0 gl_sequencer

* replica column
* The replica wordline follows either sequencer wordline, as the selected row's does.
xwlrep  wlrep  wlr  wlw  vddp 0  sg13g2_or2_1
xrep    rbl    wlrep     vddp vddp 0  gl_replica
xprerep rbl    pre_n     vddp vddp    sg13_lv_pmos  w=2u  l=0.13u    ; column precharge size
xcrbl   rbl    0  cparasitic  c=30f                                  ; 1.5 data bitlines
xsnrep  rep    rbl       vddp 0  sg13g2_inv_1

* output loads
xcwlr   wlr    0  cparasitic  c=40f    ; 16 row gates and wire
xcwlw   wlw    0  cparasitic  c=40f    ; 16 row gates and wire
xcfbo   fbo    0  cparasitic  c=40f    ; 16 row gates and wire
xcwd    wd_en  0  cparasitic  c=60f    ; 17 write drivers and wire
xcpre   pre_n  0  cparasitic  c=80f    ; 17 precharge gates and wire
xcle    latch  0  cparasitic  c=50f    ; 17 output latches and wire
xcrow0  row0   0  cparasitic  c=10f    ; predecoder inputs
xcrow1  row1   0  cparasitic  c=10f
xcrow2  row2   0  cparasitic  c=10f
xcrow3  row3   0  cparasitic  c=10f
xcdq0   dq0    0  cparasitic  c=8f     ; one write driver
xcdq1   dq1    0  cparasitic  c=8f
xcdq2   dq2    0  cparasitic  c=8f
xcdq3   dq3    0  cparasitic  c=8f
xcdq4   dq4    0  cparasitic  c=8f
xcdq5   dq5    0  cparasitic  c=8f
xcdq6   dq6    0  cparasitic  c=8f
xcdq7   dq7    0  cparasitic  c=8f
xcdq8   dq8    0  cparasitic  c=8f
xcdq9   dq9    0  cparasitic  c=8f
xcdq10  dq10   0  cparasitic  c=8f
xcdq11  dq11   0  cparasitic  c=8f
xcdq12  dq12   0  cparasitic  c=8f
xcdq13  dq13   0  cparasitic  c=8f
xcdq14  dq14   0  cparasitic  c=8f
xcdq15  dq15   0  cparasitic  c=8f

.control
save vddp clk rep wlr wlw fbo wd_en pre_n latch row0 row1 row2 row3 dq0 dq1
tran 10p 70n 0 10p

* mode
let period = 10n
set wlwrite = wlr
set wlother = wlw
let count_wlr = 4
let count_wlw = 0
let restore = 1n

* levels
let half = v(vddp)[0] / 2
let low = 0.2 * v(vddp)[0]
let violations = 0

* reset and first low phase
let early = 0.9 * period
foreach signal wlr wlw fbo wd_en pre_n latch
  meas tran peak max v($signal) from=1n to=$&early > /dev/null
  let violations = violations + (peak gt low)
end

* pulse counts
let count_fbo = 2
let count_wd_en = 2
let count_latch = 2
let count_pre_n = 4
* Rises through a quarter, half and three quarters of the supply must all
* match, so a runt or a dip inside a pulse counts.
foreach signal wlr wlw fbo wd_en pre_n latch
  foreach level 0.25 0.5 0.75
    let state = v($signal) gt ($level * v(vddp)[0])
    let points = length(state)
    let steps = state[1,points-1] - state[0,points-2]
    let rises = mean(steps gt 0) * length(steps)
    let violations = violations + (abs(rises - count_$signal) gt 0.5)
  end
end

* write cycles
foreach cycle 1 5
  let number = $cycle
  meas tran edge when v(clk)=$&half rise=$cycle > /dev/null
  meas tran fall when v(clk)=$&half fall=$cycle > /dev/null
  let start = edge - 0.1 * period
  let stop = edge + 0.9 * period
  meas tran pre_off when v(pre_n)=$&half rise=1 from=$&start to=$&stop > /dev/null
  meas tran pre_on  when v(pre_n)=$&half fall=1 from=$&start to=$&stop > /dev/null
  meas tran fbo_on  when v(fbo)=$&half rise=1 from=$&start to=$&stop > /dev/null
  meas tran fbo_off when v(fbo)=$&half fall=1 from=$&start to=$&stop > /dev/null
  meas tran wl_on   when v($wlwrite)=$&half rise=1 from=$&start to=$&stop > /dev/null
  meas tran wl_off  when v($wlwrite)=$&half fall=1 from=$&start to=$&stop > /dev/null
  meas tran wd_on   when v(wd_en)=$&half rise=1 from=$&start to=$&stop > /dev/null
  meas tran wd_off  when v(wd_en)=$&half fall=1 from=$&start to=$&stop > /dev/null

  * ordering
  let violations = violations + (pre_off ge wd_on) + (pre_off ge wl_on) + (fbo_on ge wl_on)
  let violations = violations + (fbo_off ge wl_off) + (wl_off ge wd_off)
  let violations = violations + (wl_off ge pre_on) + (wd_off ge pre_on)
  let violations = violations + ((edge + period - pre_on) lt restore)


  * quiet in a write
  meas tran peak max v(latch) from=$&start to=$&stop > /dev/null
  let violations = violations + (peak gt low)
  meas tran peak max v($wlother) from=$&start to=$&stop > /dev/null
  let violations = violations + (peak gt low)

  * registered address and data
  let expect_dq0 = number lt 3
  let expect_dq1 = number gt 3
  let expect_row0 = 1
  let expect_row1 = number gt 3
  let expect_row2 = number lt 3
  let expect_row3 = 0
  foreach bit dq0 dq1
    meas tran level find v($bit) at=$&wd_off > /dev/null
    let violations = violations + ((level gt half) ne expect_$bit)
  end
  foreach bit row0 row1 row2 row3
    meas tran level find v($bit) at=$&wl_on > /dev/null
    let violations = violations + ((level gt half) ne expect_$bit)
  end

  if number = 1
    let value = (pre_off - edge) * 1e9
    echo "write_pre_n_rise_ns = $&value"
    let value = (fbo_on - edge) * 1e9
    echo "write_fbo_rise_ns = $&value"
    let value = (wl_on - edge) * 1e9
    echo "write_{$wlwrite}_rise_ns = $&value"
    let value = (fbo_off - fall) * 1e9
    echo "write_fbo_fall_ns = $&value"
    let value = (wl_off - fall) * 1e9
    echo "write_{$wlwrite}_fall_ns = $&value"
    let value = (wd_off - fall) * 1e9
    echo "write_wd_en_fall_ns = $&value"
    let value = (pre_on - fall) * 1e9
    echo "write_pre_n_fall_ns = $&value"
    let value = (edge + period - pre_on) * 1e9
    echo "write_precharge_ns = $&value"
  end
end

* read cycles
foreach cycle 2 4
  let number = $cycle
  meas tran edge when v(clk)=$&half rise=$cycle > /dev/null
  meas tran fall when v(clk)=$&half fall=$cycle > /dev/null
  let start = edge - 0.1 * period
  let stop = edge + 0.9 * period
  meas tran pre_off when v(pre_n)=$&half rise=1 from=$&start to=$&stop > /dev/null
  meas tran pre_on  when v(pre_n)=$&half fall=1 from=$&start to=$&stop > /dev/null
  meas tran wl_on   when v(wlr)=$&half rise=1 from=$&start to=$&stop > /dev/null
  meas tran wl_off  when v(wlr)=$&half fall=1 from=$&start to=$&stop > /dev/null
  meas tran le_on   when v(latch)=$&half rise=1 from=$&start to=$&stop > /dev/null
  meas tran le_off  when v(latch)=$&half fall=1 from=$&start to=$&stop > /dev/null

  * ordering
  let violations = violations + (pre_off ge wl_on) + (wl_on ge le_on)
  let violations = violations + (wl_off ge pre_on) + (le_off ge pre_on)
  let violations = violations + ((edge + period - pre_on) lt restore)


  * quiet in a read
  foreach signal wlw fbo wd_en
    meas tran peak max v($signal) from=$&start to=$&stop > /dev/null
    let violations = violations + (peak gt low)
  end

  * registered address
  let expect_row0 = number lt 3
  let expect_row1 = number gt 3
  let expect_row2 = number lt 3
  let expect_row3 = number gt 3
  foreach bit row0 row1 row2 row3
    meas tran level find v($bit) at=$&wl_on > /dev/null
    let violations = violations + ((level gt half) ne expect_$bit)
  end

  if number = 2
    let value = (pre_off - edge) * 1e9
    echo "read_pre_n_rise_ns = $&value"
    let value = (wl_on - edge) * 1e9
    echo "read_wlr_rise_ns = $&value"
    let value = (le_on - edge) * 1e9
    echo "read_le_rise_ns = $&value"
    let value = (wl_off - fall) * 1e9
    echo "read_wlr_fall_ns = $&value"
    let value = (le_off - fall) * 1e9
    echo "read_le_fall_ns = $&value"
    let value = (pre_on - fall) * 1e9
    echo "read_pre_n_fall_ns = $&value"
    let value = (edge + period - pre_on) * 1e9
    echo "read_precharge_ns = $&value"
  end
end

* idle cycles
foreach cycle 3 6
  meas tran edge when v(clk)=$&half rise=$cycle > /dev/null
  let start = edge - 0.1 * period
  let stop = edge + 0.9 * period
  foreach signal wlr wlw fbo wd_en pre_n latch
    meas tran peak max v($signal) from=$&start to=$&stop > /dev/null
    let violations = violations + (peak gt low)
  end
end

echo "violations = $&violations"
rusage all
.endc
.end
