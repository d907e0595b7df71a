gislatch sense bench, trip point and output latch

* -----------------------------------------------------------------------------
* sense.sp    sense trip sweep and latch open and hold
* -----------------------------------------------------------------------------

.param vh = {vdd}
.param vl = {vlp}

* supplies
vsupf   supf   0      {vdd}
rsupf   supf   vddf   1
vsupl   supl   0      {vlp}
rsupl   supl   vddl   1

* trip sweep, bitline input drives gates only
vsweep  blsw   0      0
xtripf  blsw   vddf   vddf  qtf   sntf   vddf   0  gl_sense
xtripl  blsw   vddl   vddl  qtl   sntl   vddl   0  gl_sense

* latch sequence inputs
vblf    blf_i  0  pwl(0 {vh}  4n {vh}  4.1n 0  8n 0  8.1n {vh}  20n {vh}  20.1n 0)
vlef    lef_i  0  pwl(0 {vh}  6n {vh}  6.1n 0  12n 0  12.1n {vh}  18n {vh}  18.1n 0  26n 0  26.1n {vh}  28n {vh}  28.1n 0)
xbblf   blf    blf_i  vddf  0  sg13g2_buf_1
xblef   lef    lef_i  vddf  0  sg13g2_buf_1
xsnsf   blf    lef    vddf  qf     snf   vddf   0  gl_sense
xlqf    lqf    qf     vddf   0     sg13g2_inv_1
xcqf    qf     0  cparasitic c=20f

vbll    bll_i  0  pwl(0 {vl}  40n {vl}  40.1n 0  80n 0  80.1n {vl}  200n {vl}  200.1n 0)
vlel    lel_i  0  pwl(0 {vl}  60n {vl}  60.1n 0  120n 0  120.1n {vl}  180n {vl}  180.1n 0  260n 0  260.1n {vl}  280n {vl}  280.1n 0)
xbbll   bll    bll_i  vddl  0  sg13g2_buf_1
xblel   lel    lel_i  vddl  0  sg13g2_buf_1
xsnsl   bll    lel    vddl  ql     snl   vddl   0  gl_sense
xlql    lql    ql     vddl   0     sg13g2_inv_1
xcql    ql     0  cparasitic c=20f

.control
save v(vddf) v(vddl) v(sntf) v(sntl) v(blsw) v(blf) v(lef) v(snf) v(qf) v(bll) v(lel) v(snl) v(ql)

* trip point
dc vsweep 0 1.32 1m
let vpf   = v(vddf)[0]
let vpl   = v(vddl)[0]
let halff = vpf/2
let halfl = vpl/2
meas dc tripf when v(sntf)=$&halff fall=1
meas dc tripl when v(sntl)=$&halfl fall=1
let trip_fraction    = tripf/vpf
let trip_fraction_lp = tripl/vpl
echo "trip_fraction = $&trip_fraction"
echo "trip_fraction_lp = $&trip_fraction_lp"

* latch open and hold
tran 10p 300n 0 20p
let vpf   = v(vddf)[0]
let vpl   = v(vddl)[0]
let halff = vpf/2
let halfl = vpl/2
meas tran tbq trig v(blf) val=$&halff fall=1 targ v(qf) val=$&halff fall=1
meas tran tlq trig v(lef) val=$&halff rise=1 td=10n targ v(qf) val=$&halff rise=1 td=10n
meas tran hold0 max v(qf) from=8.5n to=12n
meas tran hold1 min v(qf) from=18.5n to=26n
meas tran open1 find v(qf) at=30n
let t_bl_q_ns        = tbq*1e9
let t_le_q_ns        = tlq*1e9
let hold0_q_max_v    = hold0
let hold1_q_min_v    = hold1
let reopen_q_v       = open1
echo "t_bl_q_ns = $&t_bl_q_ns"
echo "t_le_q_ns = $&t_le_q_ns"
echo "hold0_q_max_v = $&hold0_q_max_v"
echo "hold1_q_min_v = $&hold1_q_min_v"
echo "reopen_q_v = $&reopen_q_v"

meas tran tbql trig v(bll) val=$&halfl fall=1 targ v(ql) val=$&halfl fall=1
meas tran tlql trig v(lel) val=$&halfl rise=1 td=100n targ v(ql) val=$&halfl rise=1 td=100n
meas tran hold0l max v(ql) from=85n to=120n
meas tran hold1l min v(ql) from=185n to=260n
let t_lp_bl_q_ns     = tbql*1e9
let t_lp_le_q_ns     = tlql*1e9
let lp_hold0_q_max_v = hold0l
let lp_hold1_q_min_v = hold1l
echo "t_lp_bl_q_ns = $&t_lp_bl_q_ns"
echo "t_lp_le_q_ns = $&t_lp_le_q_ns"
echo "lp_hold0_q_max_v = $&lp_hold0_q_max_v"
echo "lp_hold1_q_min_v = $&lp_hold1_q_min_v"
rusage all
.endc
.end
