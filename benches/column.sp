gislatch column bench, precharge, write, read and low-power keeper

* -----------------------------------------------------------------------------
* column.sp    one column with sense on a 16-cell bitline
* -----------------------------------------------------------------------------

.param vh = {vdd}
.param vl = {vlp}

* =============================================================================
* Fast mode at vdd
* =============================================================================

* supplies
vsupf   supf   0      {vdd}
rsupf   supf   vddf   1
vsupfa  supfa  0      {vdd}
rsupfa  supfa  vddaf  1
vbuff   buff   0      {vdd}
rbuff   buff   vbf    1

* sequencer-side inputs
vpref   pref_i  0  pwl(0 {vh}  1n {vh}  1.1n 0  5n 0  5.1n {vh}  10.5n {vh}  10.6n 0  13n 0  13.1n {vh}
+                   23n {vh}  23.1n 0  26n 0  26.1n {vh}  31n {vh}  31.1n 0)
vwdf    wdf_i   0  pwl(0 0  6n 0  6.1n {vh}  10n {vh}  10.1n 0  19n 0  19.1n {vh}  23n {vh}  23.1n 0)
vdinf   dinf_i  0  pwl(0 0  18.5n 0  18.6n {vh})
vlef    lef_i   0  pwl(0 0  13.5n 0  13.6n {vh}  17.5n {vh}  17.6n 0  26.5n 0  26.6n {vh}  30.5n {vh}  30.6n 0)
xbpref  pre_nf  pref_i  vbf  0  sg13g2_buf_1
xbwdf   wd_enf  wdf_i   vbf  0  sg13g2_buf_1
xbdinf  dinf    dinf_i  vbf  0  sg13g2_buf_1
xblef   lef     lef_i   vbf  0  sg13g2_buf_1
xmodef  modef   vbf     vbf  0  sg13g2_buf_1

* row 0 wordline and feedback gate
vwl0f   wl0f_i  0  pwl(0 0  6n 0  6.1n {vh}  9.5n {vh}  9.6n 0  13.5n 0  13.6n {vh}  18n {vh}  18.1n 0
+                   19n 0  19.1n {vh}  22.5n {vh}  22.6n 0  26.5n 0  26.6n {vh}  31n {vh}  31.1n 0)
vw0f    w0f_i   0  pwl(0 {vh}  5.5n {vh}  5.6n 0  9n 0  9.1n {vh}  18.5n {vh}  18.6n 0  22n 0  22.1n {vh})
vwb0f   wb0f_i  0  pwl(0 0  5.5n 0  5.6n {vh}  9n {vh}  9.1n 0  18.5n 0  18.6n {vh}  22n {vh}  22.1n 0)
xbwl0f  wl0f    wl0f_i  vddaf  0  sg13g2_buf_1
xbw0f   w0f     w0f_i   vddaf  0  sg13g2_buf_1
xbwb0f  wb0f    wb0f_i  vddaf  0  sg13g2_buf_1

* column under test
xcolf   blf  pre_nf  wd_enf  dinf  snf  modef  vddf  0  gl_column
xsnsf   blf  lef     vddf  qf      snf   vddf  0     gl_sense
xwiref  blf  0  cparasitic c=8f
xqf     qf_load  qf  vbf  0  sg13g2_inv_1
xqwiref qf   0  cparasitic c=10f

* bitline cells, row 0 accessed, rows 1 to 15 idle
xf0   blf  wl0f  w0f    wb0f  vddaf  vddf  0  gl_bitcell
xf1   blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf2   blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf3   blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf4   blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf5   blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf6   blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf7   blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf8   blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf9   blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf10  blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf11  blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf12  blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf13  blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf14  blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell
xf15  blf  0     vddaf  0     vddaf  vddf  0  gl_bitcell

* =============================================================================
* Low-power mode at vlp, keeper on
* =============================================================================

* supplies
vsupl   supl   0      {vlp}
rsupl   supl   vddl   1
vsupla  supla  0      {vlp}
rsupla  supla  vddal  1
vbufl   bufl   0      {vlp}
rbufl   bufl   vbl    1

* sequencer-side inputs
vprel   prel_i  0  pwl(0 0  5n 0  5.1n {vl}  250n {vl}  250.1n 0  260n 0  260.1n {vl}  300n {vl}  300.1n 0)
vlel    lel_i   0  pwl(0 0  205n 0  205.1n {vl}  245n {vl}  245.1n 0  261n 0  261.1n {vl}  295n {vl}  295.1n 0)
xbprel  pre_nl  prel_i  vbl  0  sg13g2_buf_1
xblel   lel     lel_i   vbl  0  sg13g2_buf_1
xwdl    wd_enl  0       vbl  0  sg13g2_buf_1
xdinl   dinl    0       vbl  0  sg13g2_buf_1
xmodel  model   0       vbl  0  sg13g2_buf_1

* read wordlines of rows 0 and 1
vwl0l   wl0l_i  0  pwl(0 0  261n 0  261.1n {vl}  300n {vl}  300.1n 0)
vwl1l   wl1l_i  0  pwl(0 0  205n 0  205.1n {vl}  250n {vl}  250.1n 0)
xbwl0l  wl0l    wl0l_i  vddal  0  sg13g2_buf_1
xbwl1l  wl1l    wl1l_i  vddal  0  sg13g2_buf_1

* column under test
xcoll   bll  pre_nl  wd_enl  dinl  snl  model  vddl  0  gl_column
xsnsl   bll  lel     vddl  ql      snl   vddl  0     gl_sense
xwirel  bll  0  cparasitic c=8f
xql     ql_load  ql  vbl  0  sg13g2_inv_1
xqwirel ql   0  cparasitic c=10f

* row 0 holds 1, rows 1 to 15 hold 0 and leak
xl0   bll  wl0l  vddal  0  vddal  vddl  0  gl_bitcell
xl1   bll  wl1l  vddal  0  vddal  vddl  0  gl_bitcell
xl2   bll  0     vddal  0  vddal  vddl  0  gl_bitcell
xl3   bll  0     vddal  0  vddal  vddl  0  gl_bitcell
xl4   bll  0     vddal  0  vddal  vddl  0  gl_bitcell
xl5   bll  0     vddal  0  vddal  vddl  0  gl_bitcell
xl6   bll  0     vddal  0  vddal  vddl  0  gl_bitcell
xl7   bll  0     vddal  0  vddal  vddl  0  gl_bitcell
xl8   bll  0     vddal  0  vddal  vddl  0  gl_bitcell
xl9   bll  0     vddal  0  vddal  vddl  0  gl_bitcell
xl10  bll  0     vddal  0  vddal  vddl  0  gl_bitcell
xl11  bll  0     vddal  0  vddal  vddl  0  gl_bitcell
xl12  bll  0     vddal  0  vddal  vddl  0  gl_bitcell
xl13  bll  0     vddal  0  vddal  vddl  0  gl_bitcell
xl14  bll  0     vddal  0  vddal  vddl  0  gl_bitcell
xl15  bll  0     vddal  0  vddal  vddl  0  gl_bitcell

* =============================================================================
* Initial cell states
* =============================================================================

.ic v(xf0.q)={vdd}  v(xf0.qf)={vdd}  v(xf0.qb)=0
.ic v(xf1.q)=0  v(xf1.qf)=0  v(xf1.qb)={vdd}  v(xf2.q)={vdd}  v(xf2.qf)={vdd}  v(xf2.qb)=0
.ic v(xf3.q)=0  v(xf3.qf)=0  v(xf3.qb)={vdd}  v(xf4.q)={vdd}  v(xf4.qf)={vdd}  v(xf4.qb)=0
.ic v(xf5.q)=0  v(xf5.qf)=0  v(xf5.qb)={vdd}  v(xf6.q)={vdd}  v(xf6.qf)={vdd}  v(xf6.qb)=0
.ic v(xf7.q)=0  v(xf7.qf)=0  v(xf7.qb)={vdd}  v(xf8.q)={vdd}  v(xf8.qf)={vdd}  v(xf8.qb)=0
.ic v(xf9.q)=0  v(xf9.qf)=0  v(xf9.qb)={vdd}  v(xf10.q)={vdd}  v(xf10.qf)={vdd}  v(xf10.qb)=0
.ic v(xf11.q)=0  v(xf11.qf)=0  v(xf11.qb)={vdd}  v(xf12.q)={vdd}  v(xf12.qf)={vdd}  v(xf12.qb)=0
.ic v(xf13.q)=0  v(xf13.qf)=0  v(xf13.qb)={vdd}  v(xf14.q)={vdd}  v(xf14.qf)={vdd}  v(xf14.qb)=0
.ic v(xf15.q)=0  v(xf15.qf)=0  v(xf15.qb)={vdd}

.ic v(xl0.q)={vlp}  v(xl0.qf)={vlp}  v(xl0.qb)=0
.ic v(xl1.q)=0  v(xl1.qf)=0  v(xl1.qb)={vlp}  v(xl2.q)=0  v(xl2.qf)=0  v(xl2.qb)={vlp}
.ic v(xl3.q)=0  v(xl3.qf)=0  v(xl3.qb)={vlp}  v(xl4.q)=0  v(xl4.qf)=0  v(xl4.qb)={vlp}
.ic v(xl5.q)=0  v(xl5.qf)=0  v(xl5.qb)={vlp}  v(xl6.q)=0  v(xl6.qf)=0  v(xl6.qb)={vlp}
.ic v(xl7.q)=0  v(xl7.qf)=0  v(xl7.qb)={vlp}  v(xl8.q)=0  v(xl8.qf)=0  v(xl8.qb)={vlp}
.ic v(xl9.q)=0  v(xl9.qf)=0  v(xl9.qb)={vlp}  v(xl10.q)=0  v(xl10.qf)=0  v(xl10.qb)={vlp}
.ic v(xl11.q)=0  v(xl11.qf)=0  v(xl11.qb)={vlp}  v(xl12.q)=0  v(xl12.qf)=0  v(xl12.qb)={vlp}
.ic v(xl13.q)=0  v(xl13.qf)=0  v(xl13.qb)={vlp}  v(xl14.q)=0  v(xl14.qf)=0  v(xl14.qb)={vlp}
.ic v(xl15.q)=0  v(xl15.qf)=0  v(xl15.qb)={vlp}

.control
save i(vsupf) v(blf) v(pre_nf) v(wd_enf) v(wl0f) v(snf) v(qf) v(xf0.q) v(vddf) v(vddaf)
save v(bll) v(wl1l) v(wl0l) v(snl) v(ql) v(vddl) v(vddal)
tran 10p 310n 0 20p

* levels
let vp     = v(vddf)[0]
let va     = v(vddaf)[0]
let half   = vp/2
let halfa  = va/2
let v95    = 0.95*vp
let v90    = 0.9*vp
let v10    = 0.1*vp
let vpl    = v(vddl)[0]
let halfl  = vpl/2

* precharge after a write of 0
meas tran tpre trig v(pre_nf) val=$&half fall=1 td=10n targ v(blf) val=$&v95 rise=1 td=10n
meas tran ipre min i(vsupf) from=10.5n to=12n
let t_precharge_ns      = tpre*1e9
let i_precharge_peak_ua = -ipre*1e6
echo "t_precharge_ns = $&t_precharge_ns"
echo "i_precharge_peak_ua = $&i_precharge_peak_ua"

* write 0 into a cell holding 1
meas tran tw0 trig v(wd_enf) val=$&half rise=1 td=5n targ v(blf) val=$&v10 fall=1 td=5n
meas tran qw0 find v(xf0.q) at=12n
let t_write0_ns = tw0*1e9
let write0_q_v  = qw0
echo "t_write0_ns = $&t_write0_ns"
echo "write0_q_v = $&write0_q_v"

* read 0
meas tran tr0bl trig v(wl0f) val=$&halfa rise=1 td=13n targ v(blf) val=$&half fall=1 td=13n
meas tran tr0sn trig v(wl0f) val=$&halfa rise=1 td=13n targ v(snf) val=$&half rise=1 td=13n
meas tran qr0 find v(qf) at=18n
let t_read0_bl_ns = tr0bl*1e9
let t_read0_sn_ns = tr0sn*1e9
let read0_q_v     = qr0
echo "t_read0_bl_ns = $&t_read0_bl_ns"
echo "t_read0_sn_ns = $&t_read0_sn_ns"
echo "read0_q_v = $&read0_q_v"

* write 1 from a discharged bitline
meas tran tw1 trig v(wd_enf) val=$&half rise=1 td=18n targ v(blf) val=$&v90 rise=1 td=18n
meas tran qw1 find v(xf0.q) at=25n
let t_write1_ns = tw1*1e9
let write1_q_v  = qw1
echo "t_write1_ns = $&t_write1_ns"
echo "write1_q_v = $&write1_q_v"

* read 1
meas tran blr1 min v(blf) from=26.5n to=31n
meas tran snr1 max v(snf) from=26.5n to=31n
meas tran qr1 find v(qf) at=31n
let read1_bl_min_v = blr1
let read1_sn_max_v = snr1
let read1_q_v      = qr1
echo "read1_bl_min_v = $&read1_bl_min_v"
echo "read1_sn_max_v = $&read1_sn_max_v"
echo "read1_q_v = $&read1_q_v"

* low-power hold of a 1 against 15 leaking cells
meas tran blhold find v(bll) at=205n
meas tran snhold max v(snl) from=10n to=205n
let lp_hold_droop_mv = (vpl - blhold)*1e3
let lp_hold_sn_max_v = snhold
echo "lp_hold_droop_mv = $&lp_hold_droop_mv"
echo "lp_hold_sn_max_v = $&lp_hold_sn_max_v"

* low-power read 0 against the keeper
meas tran tlr0sn trig v(wl1l) val=$&halfl rise=1 targ v(snl) val=$&halfl rise=1
meas tran bllr0 find v(bll) at=245n
meas tran qlr0 find v(ql) at=250n
let t_lp_read0_sn_ns = tlr0sn*1e9
let lp_read0_bl_v    = bllr0
let lp_read0_q_v     = qlr0
echo "t_lp_read0_sn_ns = $&t_lp_read0_sn_ns"
echo "lp_read0_bl_v = $&lp_read0_bl_v"
echo "lp_read0_q_v = $&lp_read0_q_v"

* low-power read 1
meas tran bllr1 min v(bll) from=261n to=300n
meas tran qlr1 find v(ql) at=300n
let lp_read1_bl_min_v = bllr1
let lp_read1_q_v      = qlr1
echo "lp_read1_bl_min_v = $&lp_read1_bl_min_v"
echo "lp_read1_q_v = $&lp_read1_q_v"
rusage all
.endc
.end
