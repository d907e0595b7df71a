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
* measure results are discarded so that only the echoed figures are printed
save xrows.xrow5.rsel xrows.xrow5.wsel xrows.xrow5.rg xrows.xrow5.wg vddp vwwl
foreach pair 1 2 3 4
  if $pair = 1
    alterparam vcore = 0.76
    alterparam vrail = 1.32
    set name = vdd076_vwwl132
  end
  if $pair = 2
    alterparam vcore = 0.76
    alterparam vrail = 1.08
    set name = vdd076_vwwl108
  end
  if $pair = 3
    alterparam vcore = 1.32
    alterparam vrail = 1.08
    set name = vdd132_vwwl108
  end
  if $pair = 4
    alterparam vcore = 1.32
    alterparam vrail = 1.32
    set name = vdd132_vwwl132
  end
  reset
  tran 5p 16n 0 10p

  * thresholds from the settled rails
  let half_in  = v(vddp)[0]/2
  let half_out = v(vwwl)[0]/2
  let low_out  = v(vwwl)[0]*0.1
  let high_out = v(vwwl)[0]*0.9

  * read shifter, output low while selected
  meas tran read_in_on    when v(xrows.xrow5.rsel)=half_in rise=1   > /dev/null
  meas tran read_in_off   when v(xrows.xrow5.rsel)=half_in fall=1   > /dev/null
  meas tran read_out_on   when v(xrows.xrow5.rg)=half_out fall=1    > /dev/null
  meas tran read_out_off  when v(xrows.xrow5.rg)=half_out rise=1    > /dev/null
  meas tran read_low      min v(xrows.xrow5.rg) from=3.5n to=6n      > /dev/null
  meas tran read_high     max v(xrows.xrow5.rg) from=9.5n to=10n     > /dev/null
  let read_select_ps  = (read_out_on - read_in_on)*1e12
  let read_release_ps = (read_out_off - read_in_off)*1e12
  let read_flips = 0
  if read_low < low_out
    if read_high > high_out
      let read_flips = 1
    end
  end

  * write shifter
  meas tran write_in_on   when v(xrows.xrow5.wsel)=half_in rise=1   > /dev/null
  meas tran write_in_off  when v(xrows.xrow5.wsel)=half_in fall=1   > /dev/null
  meas tran write_out_on  when v(xrows.xrow5.wg)=half_out fall=1    > /dev/null
  meas tran write_out_off when v(xrows.xrow5.wg)=half_out rise=1    > /dev/null
  meas tran write_low     min v(xrows.xrow5.wg) from=9.5n to=12n     > /dev/null
  meas tran write_high    max v(xrows.xrow5.wg) from=15.5n to=16n    > /dev/null
  let write_select_ps  = (write_out_on - write_in_on)*1e12
  let write_release_ps = (write_out_off - write_in_off)*1e12
  let write_flips = 0
  if write_low < low_out
    if write_high > high_out
      let write_flips = 1
    end
  end

  echo "read_flips_$name = $&read_flips"
  echo "write_flips_$name = $&write_flips"
  echo "read_select_ps_$name = $&read_select_ps"
  echo "read_release_ps_$name = $&read_release_ps"
  echo "write_select_ps_$name = $&write_select_ps"
  echo "write_release_ps_$name = $&write_release_ps"
end
rusage all
.endc
.end
