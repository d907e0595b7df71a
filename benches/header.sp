gislatch power bench, sleep currents, wake and header drop

* -----------------------------------------------------------------------------
* header.sp    gl_power with lumped array and periphery loads
* -----------------------------------------------------------------------------

.param vh = {vdd}

* supplies
vsupd   supd   0      {vdd}
rsupd   supd   vddi   1
vsupw   supw   0      {vwwl}
rsupw   supw   vwwli  1
vbuf    buf    0      {vdd}
rbuf    buf    vb     1
vload   load   0      {vdd}
rload   load   vl     1

* pins, clock stopped low through the sleep
vclk    clk_i    0  pwl(0 0  2005n 0  2005.1n {vh}  2010n {vh}  2010.1n 0  2015n 0  2015.1n {vh}
+                     2020n {vh}  2020.1n 0  2025n 0  2025.1n {vh}  2030n {vh}  2030.1n 0
+                     2035n 0  2035.1n {vh}  2040n {vh}  2040.1n 0)
vsleep  sleep_i  0  pwl(0 {vh}  2000n {vh}  2000.1n 0  2045n 0  2045.1n {vh})
xbclk   clk      clk_i    vb  0  sg13g2_buf_1
xbsleep sleep    sleep_i  vb  0  sg13g2_buf_1

* read data from the vddp side, q0 toggles once awake
vq0     q0_i     0  pwl(0 0  2012n 0  2012.1n {vh}  2032n {vh}  2032.1n 0)
xbq0    q0   q0_i  vddp  0  sg13g2_buf_1
xbq1    q1   vddp  vddp  0  sg13g2_buf_1
xbq2    q2   0     vddp  0  sg13g2_buf_1
xbq3    q3   vddp  vddp  0  sg13g2_buf_1
xbq4    q4   0     vddp  0  sg13g2_buf_1
xbq5    q5   vddp  vddp  0  sg13g2_buf_1
xbq6    q6   0     vddp  0  sg13g2_buf_1
xbq7    q7   vddp  vddp  0  sg13g2_buf_1
xbq8    q8   0     vddp  0  sg13g2_buf_1
xbq9    q9   vddp  vddp  0  sg13g2_buf_1
xbq10   q10  0     vddp  0  sg13g2_buf_1
xbq11   q11  vddp  vddp  0  sg13g2_buf_1
xbq12   q12  0     vddp  0  sg13g2_buf_1
xbq13   q13  vddp  vddp  0  sg13g2_buf_1
xbq14   q14  0     vddp  0  sg13g2_buf_1
xbq15   q15  vddp  vddp  0  sg13g2_buf_1

* block under test
xpwr  clk sleep vddi q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+     dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+     gclk iso iso_n vdda vddp vnw vddi vwwli 0 gl_power

* output loads, an input and 10 fF of route each
xld0   ld0   dout0   vl  0  sg13g2_inv_1
xld1   ld1   dout1   vl  0  sg13g2_inv_1
xld2   ld2   dout2   vl  0  sg13g2_inv_1
xld3   ld3   dout3   vl  0  sg13g2_inv_1
xld4   ld4   dout4   vl  0  sg13g2_inv_1
xld5   ld5   dout5   vl  0  sg13g2_inv_1
xld6   ld6   dout6   vl  0  sg13g2_inv_1
xld7   ld7   dout7   vl  0  sg13g2_inv_1
xld8   ld8   dout8   vl  0  sg13g2_inv_1
xld9   ld9   dout9   vl  0  sg13g2_inv_1
xld10  ld10  dout10  vl  0  sg13g2_inv_1
xld11  ld11  dout11  vl  0  sg13g2_inv_1
xld12  ld12  dout12  vl  0  sg13g2_inv_1
xld13  ld13  dout13  vl  0  sg13g2_inv_1
xld14  ld14  dout14  vl  0  sg13g2_inv_1
xld15  ld15  dout15  vl  0  sg13g2_inv_1
xcd0   dout0   0  cparasitic c=10f
xcd1   dout1   0  cparasitic c=10f
xcd2   dout2   0  cparasitic c=10f
xcd3   dout3   0  cparasitic c=10f
xcd4   dout4   0  cparasitic c=10f
xcd5   dout5   0  cparasitic c=10f
xcd6   dout6   0  cparasitic c=10f
xcd7   dout7   0  cparasitic c=10f
xcd8   dout8   0  cparasitic c=10f
xcd9   dout9   0  cparasitic c=10f
xcd10  dout10  0  cparasitic c=10f
xcd11  dout11  0  cparasitic c=10f
xcd12  dout12  0  cparasitic c=10f
xcd13  dout13  0  cparasitic c=10f
xcd14  dout14  0  cparasitic c=10f
xcd15  dout15  0  cparasitic c=10f

* control loads, sequencer clock input and the isolation nets of rows and sequencer
xlgclk  lgclk  gclk   vl  0  sg13g2_buf_1
xcgclk  gclk   0  cparasitic c=10f
xliso   liso   iso    vl  0  sg13g2_inv_1
xciso   iso    0  cparasitic c=60f
xlison  lison  iso_n  vl  0  sg13g2_inv_1
xcison  iso_n  0  cparasitic c=60f
xcvnw   vnw    0  cparasitic c=200f

* array on vdda, cell n-wells on vdd, about 250 nA of leakage at ff_hot
vmeasa  vdda   vdda_m  0
xcvdda  vdda_m  0  cparasitic c=1.2p
xlka_n  vdda_m  0       0       0     sg13_lv_nmos  w=100u  l=0.13u  ng=20
xlka_p  0       vdda_m  vdda_m  vddi  sg13_lv_pmos  w=15u   l=0.13u  ng=3

* periphery on vddp
vmeasp  vddp   vddp_m  0
xcvddp  vddp_m  0  cparasitic c=2p
xlkp_n  vddp_m  0       0       0       sg13_lv_nmos  w=100u  l=0.13u  ng=20
xlkp_p  0       vddp_m  vddp_m  vddp_m  sg13_lv_pmos  w=60u   l=0.13u  ng=12

* 2 mA pulse on vddp through a kit resistor
vpulse  pulse_i  0  pwl(0 0  2021n 0  2021.1n {vh}  2023n {vh}  2023.1n 0)
xbpulse pulse    pulse_i  vb  0  sg13g2_buf_8
vmeasl  vddp_m   pull_r  0
xrpull  pull_r   pull_d  0  rppd  w=2u  l=3.6u
xmpull  pull_d   pulse   0  0  sg13_lv_nmos  w=40u  l=0.13u  ng=8

.control
save v(vddi) v(vwwli) v(vdda) v(vddp) v(sleep) v(clk) v(gclk) v(iso) v(iso_n)
save v(q0) v(dout0) v(dout1) i(vsupd) i(vsupw) i(vmeasa) i(vmeasp) i(vmeasl)
tran 10p 2070n 0 0.5n

* levels
let vd   = v(vddi)[0]
let half = vd/2
let v95  = 0.95*vd

* settled sleep, averaged over the last microsecond
meas tran isupd avg i(vsupd) from=1000n to=1990n
meas tran isupw avg i(vsupw) from=1000n to=1990n
meas tran ivdda avg i(vmeasa) from=1000n to=1990n
meas tran ivddp avg i(vmeasp) from=1000n to=1990n
meas tran vda1 find v(vdda) at=1000n
meas tran vda2 find v(vdda) at=1990n
meas tran vdp2 find v(vddp) at=1990n
meas tran gclks max v(gclk) from=10n to=1990n
meas tran douts max v(dout1) from=10n to=1990n
let i_vdd_sleep_na       = -isupd*1e9
let i_vwwl_sleep_na      = -isupw*1e9
let i_vdda_sleep_na      = ivdda*1e9
let i_header_p_sleep_na  = ivddp*1e9
let i_always_on_sleep_na = i_vdd_sleep_na - i_vdda_sleep_na - i_header_p_sleep_na
let vdda_sleep_v         = vda2
let vdda_slope_mv_us     = (vda2 - vda1)*1e3/0.99
let vddp_sleep_v         = vdp2
let gclk_sleep_max_v     = gclks
let dout_sleep_max_v     = douts
echo "i_vdd_sleep_na = $&i_vdd_sleep_na"
echo "i_vwwl_sleep_na = $&i_vwwl_sleep_na"
echo "i_vdda_sleep_na = $&i_vdda_sleep_na"
echo "i_header_p_sleep_na = $&i_header_p_sleep_na"
echo "i_always_on_sleep_na = $&i_always_on_sleep_na"
echo "vdda_sleep_v = $&vdda_sleep_v"
echo "vdda_slope_mv_us = $&vdda_slope_mv_us"
echo "vddp_sleep_v = $&vddp_sleep_v"
echo "gclk_sleep_max_v = $&gclk_sleep_max_v"
echo "dout_sleep_max_v = $&dout_sleep_max_v"

* wake
meas tran tiso trig v(sleep) val=$&half fall=1 targ v(iso) val=$&half fall=1
meas tran tvddp trig v(sleep) val=$&half fall=1 targ v(vddp) val=$&v95 rise=1
meas tran tvdda trig v(sleep) val=$&half fall=1 targ v(vdda) val=$&v95 rise=1
meas tran tgclk trig v(clk) val=$&half rise=1 targ v(gclk) val=$&half rise=1
let t_iso_release_ns = tiso*1e9
let t_vddp_ramp_ns   = tvddp*1e9
let t_vdda_ramp_ns   = tvdda*1e9
let iso_margin_ns    = t_iso_release_ns - t_vddp_ramp_ns
let t_gclk_ns        = tgclk*1e9
echo "t_iso_release_ns = $&t_iso_release_ns"
echo "t_vddp_ramp_ns = $&t_vddp_ramp_ns"
echo "t_vdda_ramp_ns = $&t_vdda_ramp_ns"
echo "iso_margin_ns = $&iso_margin_ns"
echo "t_gclk_ns = $&t_gclk_ns"

* data output
meas tran tdr trig v(q0) val=$&half rise=1 targ v(dout0) val=$&half rise=1
meas tran tdf trig v(q0) val=$&half fall=1 targ v(dout0) val=$&half fall=1
let t_dout_rise_ns = tdr*1e9
let t_dout_fall_ns = tdf*1e9
echo "t_dout_rise_ns = $&t_dout_rise_ns"
echo "t_dout_fall_ns = $&t_dout_fall_ns"

* header p drop at the 2 mA pulse
meas tran ipul avg i(vmeasl) from=2022n to=2023n
meas tran vpbefore find v(vddp) at=2020.5n
meas tran vpmin min v(vddp) from=2021n to=2023.2n
meas tran vdmin find v(vddi) at=2022.5n
let i_pulse_ma        = ipul*1e3
let vddp_drop_pct     = (vd - vpmin)*100/vd
let header_p_drop_pct = (vdmin - vpmin)*100/vd
let r_header_p_ohm    = (vdmin - vpmin)/ipul
let header_p_drop_2ma_pct = r_header_p_ohm*2e-3*100/vd
echo "i_pulse_ma = $&i_pulse_ma"
echo "vddp_drop_pct = $&vddp_drop_pct"
echo "header_p_drop_pct = $&header_p_drop_pct"
echo "r_header_p_ohm = $&r_header_p_ohm"
echo "header_p_drop_2ma_pct = $&header_p_drop_2ma_pct"

* sleep entry
meas tran tisor trig v(sleep) val=$&half rise=1 targ v(iso) val=$&half rise=1
meas tran gclke max v(gclk) from=2045n to=2070n
let t_iso_assert_ns   = tisor*1e9
let gclk_entry_max_v  = gclke
echo "t_iso_assert_ns = $&t_iso_assert_ns"
echo "gclk_entry_max_v = $&gclk_entry_max_v"
rusage all
.endc
.end
