gl_rows level shifters at the supply extremes
* -----------------------------------------------------------------------------
* level_shift.sp    row 5 level shifters at the vdd and vwwl extremes
* -----------------------------------------------------------------------------

* supply pairing, changed by alterparam in the control block
.param vcore = 0.76
.param vrail = 1.32
.param vwell = {max(vcore, vrail)}

* supplies through 1 ohm
vsup_core  vdd_src   0  {vcore}
vsup_p     vddp_src  0  {vcore}
vsup_a     vdda_src  0  {vcore}
vsup_wwl   vwwl_src  0  {vrail}
vsup_nw    vnw_src   0  {vwell}
rsup_core  vdd_src   vdd   1
rsup_p     vddp_src  vddp  1
rsup_a     vdda_src  vdda  1
rsup_wwl   vwwl_src  vwwl  1
rsup_nw    vnw_src   vnw   1

* row 5 selected, read shifter from 2 ns, write shifter from 8 ns
vrow0   row0_in   0  pwl(0 0  1n 0  1.1n {vcore})
vrow2   row2_in   0  pwl(0 0  1n 0  1.1n {vcore})
vrow1   row1_in   0  0
vrow3   row3_in   0  0
vwlr    wlr_in    0  pwl(0 0  2n 0  2.1n {vcore}  6n {vcore}  6.1n 0)
vwlw    wlw_in    0  pwl(0 0  8n 0  8.1n {vcore}  12n {vcore}  12.1n 0)
vfbo    fbo_in    0  0
viso    iso_in    0  0
viso_n  iso_n_in  0  {vcore}

* input buffers
xbuf_row0   row0   row0_in   vddp  0  sg13g2_buf_1
xbuf_row1   row1   row1_in   vddp  0  sg13g2_buf_1
xbuf_row2   row2   row2_in   vddp  0  sg13g2_buf_1
xbuf_row3   row3   row3_in   vddp  0  sg13g2_buf_1
xbuf_wlr    wlr    wlr_in    vddp  0  sg13g2_buf_1
xbuf_wlw    wlw    wlw_in    vddp  0  sg13g2_buf_1
xbuf_fbo    fbo    fbo_in    vddp  0  sg13g2_buf_1
xbuf_iso    iso    iso_in    vdd   0  sg13g2_buf_1
xbuf_iso_n  iso_n  iso_n_in  vdd   0  sg13g2_buf_1

* device under test
xrows row0 row1 row2 row3 wlr wlw fbo iso iso_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15
+ vddp vdda vwwl vnw 0 gl_rows

* row 5 load, 17 cell gates and the wire of each line
xgwl5   0     wl5  0     0    sg13_lv_nmos  w=2.55u  l=0.35u
xgw5    0     w5   0     0    sg13_lv_nmos  w=8.5u   l=0.13u
xgwb5   vdda  wb5  vdda  vdd  sg13_lv_pmos  w=2.55u  l=0.13u
xcwl5   wl5   0  cparasitic c=10f
xcw5    w5    0  cparasitic c=10f
xcwb5   wb5   0  cparasitic c=10f

.control
save xrows.rsel5 xrows.wsel5 xrows.rg5 xrows.wg5 vddp vwwl
foreach pair 1 2 3 4
  if $pair = 1
    alterparam vcore = 0.76
    alterparam vrail = 1.32
    set name = 0v76_1v32
  end
  if $pair = 2
    alterparam vcore = 0.76
    alterparam vrail = 1.08
    set name = 0v76_1v08
  end
  if $pair = 3
    alterparam vcore = 1.32
    alterparam vrail = 1.08
    set name = 1v32_1v08
  end
  if $pair = 4
    alterparam vcore = 1.32
    alterparam vrail = 1.32
    set name = 1v32_1v32
  end
  reset
  tran 5p 16n 0 10p

  * thresholds from the settled rails
  let half_in  = v(vddp)[0]/2
  let half_out = v(vwwl)[0]/2
  let low_out  = v(vwwl)[0]*0.1
  let high_out = v(vwwl)[0]*0.9

  * read shifter, output low while selected
  meas tran t_in_on   when v(xrows.rsel5)=half_in rise=1
  meas tran t_in_off  when v(xrows.rsel5)=half_in fall=1
  meas tran t_out_on  when v(xrows.rg5)=half_out fall=1
  meas tran t_out_off when v(xrows.rg5)=half_out rise=1
  meas tran out_on    min v(xrows.rg5) from=3.5n to=6n
  meas tran out_off   max v(xrows.rg5) from=7.5n to=8n
  let read_select_ps  = (t_out_on - t_in_on)*1e12
  let read_release_ps = (t_out_off - t_in_off)*1e12
  let read_flips = (out_on < low_out) & (out_off > high_out)

  * write shifter
  meas tran t_in_on   when v(xrows.wsel5)=half_in rise=1
  meas tran t_in_off  when v(xrows.wsel5)=half_in fall=1
  meas tran t_out_on  when v(xrows.wg5)=half_out fall=1
  meas tran t_out_off when v(xrows.wg5)=half_out rise=1
  meas tran out_on    min v(xrows.wg5) from=9.5n to=12n
  meas tran out_off   max v(xrows.wg5) from=15.5n to=16n
  let write_select_ps  = (t_out_on - t_in_on)*1e12
  let write_release_ps = (t_out_off - t_in_off)*1e12
  let write_flips = (out_on < low_out) & (out_off > high_out)

  echo "flips_$name = $&read_flips"
  echo "flips_write_$name = $&write_flips"
  echo "read_select_ps_$name = $&read_select_ps"
  echo "read_release_ps_$name = $&read_release_ps"
  echo "write_select_ps_$name = $&write_select_ps"
  echo "write_release_ps_$name = $&write_release_ps"
end
.endc
.end
