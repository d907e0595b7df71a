gl_rows isolation in sleep with vddp collapsed
* -----------------------------------------------------------------------------
* rows_sleep.sp    gl_rows isolation with vddp collapsed
* -----------------------------------------------------------------------------

* vdda sits at the retention clamp, one PMOS threshold below vdd
.param vclamp = {vdd - 0.35}
.param vwell  = {max(vdd, vwwl)}

* supplies through 1 ohm, vddp collapsed
vsup_core  vdd_src   0  {vdd}
vsup_p     vddp_src  0  0
vsup_a     vdda_src  0  {vclamp}
vsup_wwl   vwwl_src  0  {vwwl}
vsup_nw    vnw_src   0  {vwell}
rsup_core  vdd_src   vdd   1
rsup_p     vddp_src  vddp  1
rsup_a     vdda_src  vdda  1
rsup_wwl   vwwl_src  vwwl  1
rsup_nw    vnw_src   vnw   1

* sequencer side driven at full swing from vdd while vddp is down
vrow0   row0_in   0  pwl(0 0  20n 0  20.1n {vdd})
vrow2   row2_in   0  pwl(0 0  20n 0  20.1n {vdd})
vrow1   row1_in   0  0
vrow3   row3_in   0  0
vwlr    wlr_in    0  pwl(0 0  22n 0  22.1n {vdd}  26n {vdd}  26.1n 0)
vwlw    wlw_in    0  pwl(0 0  28n 0  28.1n {vdd}  32n {vdd}  32.1n 0)
vfbo    fbo_in    0  pwl(0 0  21n 0  21.1n {vdd}  34n {vdd}  34.1n 0)
viso    iso_in    0  {vdd}
viso_n  iso_n_in  0  0

* input buffers
xbuf_row0   row0   row0_in   vdd  0  sg13g2_buf_1
xbuf_row1   row1   row1_in   vdd  0  sg13g2_buf_1
xbuf_row2   row2   row2_in   vdd  0  sg13g2_buf_1
xbuf_row3   row3   row3_in   vdd  0  sg13g2_buf_1
xbuf_wlr    wlr    wlr_in    vdd  0  sg13g2_buf_1
xbuf_wlw    wlw    wlw_in    vdd  0  sg13g2_buf_1
xbuf_fbo    fbo    fbo_in    vdd  0  sg13g2_buf_1
xbuf_iso    iso    iso_in    vdd  0  sg13g2_buf_1
xbuf_iso_n  iso_n  iso_n_in  vdd  0  sg13g2_buf_1

* Row selects of rows 5 and 10 are forced to a selected state from 20 ns, as a
* collapsed or ramping vddp domain might leave them. They sit at 0 V before that.
vforce_r5   xrows.xrow5.rsel    0  pwl(0 0  20n 0  20.1n {vdd})
vforce_r5n  xrows.xrow5.rsel_n  0  0
vforce_w5   xrows.xrow5.wsel    0  pwl(0 0  20n 0  20.1n {vdd})
vforce_w5n  xrows.xrow5.wsel_n  0  0
vforce_f5   xrows.xrow5.fsel    0  pwl(0 0  20n 0  20.1n {vdd})
vforce_f5n  xrows.xrow5.fsel_n  0  0
vforce_r10  xrows.xrow10.rsel   0  pwl(0 0  20n 0  20.1n {vdd})
vforce_w10  xrows.xrow10.wsel   0  pwl(0 0  30n 0  30.1n {vdd})
vforce_f10  xrows.xrow10.fsel   0  pwl(0 0  20n 0  20.1n {vdd})

* device under test
xrows row0 row1 row2 row3 wlr wlw fbo iso iso_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15
+ vddp vdda vwwl vnw 0 gl_rows

* row loads, 17 cell gates and the wire of each line
xgwl0   0     wl0   0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw0    0     w0    0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb0   vdda  wb0   vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl0   wl0   0  cparasitic c=10f
xcw0    w0    0  cparasitic c=10f
xcwb0   wb0   0  cparasitic c=10f
xgwl1   0     wl1   0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw1    0     w1    0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb1   vdda  wb1   vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl1   wl1   0  cparasitic c=10f
xcw1    w1    0  cparasitic c=10f
xcwb1   wb1   0  cparasitic c=10f
xgwl2   0     wl2   0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw2    0     w2    0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb2   vdda  wb2   vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl2   wl2   0  cparasitic c=10f
xcw2    w2    0  cparasitic c=10f
xcwb2   wb2   0  cparasitic c=10f
xgwl3   0     wl3   0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw3    0     w3    0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb3   vdda  wb3   vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl3   wl3   0  cparasitic c=10f
xcw3    w3    0  cparasitic c=10f
xcwb3   wb3   0  cparasitic c=10f
xgwl4   0     wl4   0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw4    0     w4    0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb4   vdda  wb4   vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl4   wl4   0  cparasitic c=10f
xcw4    w4    0  cparasitic c=10f
xcwb4   wb4   0  cparasitic c=10f
xgwl5   0     wl5   0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw5    0     w5    0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb5   vdda  wb5   vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl5   wl5   0  cparasitic c=10f
xcw5    w5    0  cparasitic c=10f
xcwb5   wb5   0  cparasitic c=10f
xgwl6   0     wl6   0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw6    0     w6    0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb6   vdda  wb6   vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl6   wl6   0  cparasitic c=10f
xcw6    w6    0  cparasitic c=10f
xcwb6   wb6   0  cparasitic c=10f
xgwl7   0     wl7   0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw7    0     w7    0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb7   vdda  wb7   vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl7   wl7   0  cparasitic c=10f
xcw7    w7    0  cparasitic c=10f
xcwb7   wb7   0  cparasitic c=10f
xgwl8   0     wl8   0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw8    0     w8    0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb8   vdda  wb8   vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl8   wl8   0  cparasitic c=10f
xcw8    w8    0  cparasitic c=10f
xcwb8   wb8   0  cparasitic c=10f
xgwl9   0     wl9   0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw9    0     w9    0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb9   vdda  wb9   vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl9   wl9   0  cparasitic c=10f
xcw9    w9    0  cparasitic c=10f
xcwb9   wb9   0  cparasitic c=10f
xgwl10  0     wl10  0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw10   0     w10   0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb10  vdda  wb10  vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl10  wl10  0  cparasitic c=10f
xcw10   w10   0  cparasitic c=10f
xcwb10  wb10  0  cparasitic c=10f
xgwl11  0     wl11  0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw11   0     w11   0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb11  vdda  wb11  vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl11  wl11  0  cparasitic c=10f
xcw11   w11   0  cparasitic c=10f
xcwb11  wb11  0  cparasitic c=10f
xgwl12  0     wl12  0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw12   0     w12   0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb12  vdda  wb12  vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl12  wl12  0  cparasitic c=10f
xcw12   w12   0  cparasitic c=10f
xcwb12  wb12  0  cparasitic c=10f
xgwl13  0     wl13  0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw13   0     w13   0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb13  vdda  wb13  vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl13  wl13  0  cparasitic c=10f
xcw13   w13   0  cparasitic c=10f
xcwb13  wb13  0  cparasitic c=10f
xgwl14  0     wl14  0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw14   0     w14   0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb14  vdda  wb14  vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl14  wl14  0  cparasitic c=10f
xcw14   w14   0  cparasitic c=10f
xcwb14  wb14  0  cparasitic c=10f
xgwl15  0     wl15  0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw15   0     w15   0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb15  vdda  wb15  vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl15  wl15  0  cparasitic c=10f
xcw15   w15   0  cparasitic c=10f
xcwb15  wb15  0  cparasitic c=10f

.control
* measure results are discarded so that only the echoed figures are printed
save wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15
+ vdda i(vsup_wwl) i(vsup_a)
tran 10p 40n 0 20p

* worst wordline and feedback lines over the whole run
let wl_worst = 0
let w_worst = v(vdda)[0]
let wb_worst = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran wl_peak max v(wl$row) > /dev/null
  meas tran w_dip   min v(w$row)  > /dev/null
  meas tran wb_peak max v(wb$row) > /dev/null
  if wl_peak > wl_worst
    let wl_worst = wl_peak
  end
  if w_dip < w_worst
    let w_worst = w_dip
  end
  if wb_peak > wb_worst
    let wb_worst = wb_peak
  end
  unlet wl_peak w_dip wb_peak
end
let w_droop = v(vdda)[0] - w_worst
echo "sleep_wl_peak = $&wl_worst"
echo "sleep_w_droop = $&w_droop"
echo "sleep_wb_peak = $&wb_worst"

* leakage before the forced selects
meas tran i_wwl  avg i(vsup_wwl) from=5n to=19n > /dev/null
meas tran i_vdda avg i(vsup_a)   from=5n to=19n > /dev/null
let vwwl_na = -i_wwl*1e9
let vdda_na = -i_vdda*1e9
echo "sleep_vwwl_na = $&vwwl_na"
echo "sleep_vdda_na = $&vdda_na"
rusage all
.endc
.end
