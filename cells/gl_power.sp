* -----------------------------------------------------------------------------
* gl_power.sp     headers, clamp, well switch, sleep control and outputs
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Data output driver, forced low while iso_n is low
* -----------------------------------------------------------------------------
.subckt gl_dout q iso_n dout vdd vss
xmpa  dout_n  q      vdd     vdd  sg13_lv_pmos  w=0.50u  l=0.13u   ; drives the output stage
xmpb  dout_n  iso_n  vdd     vdd  sg13_lv_pmos  w=0.50u  l=0.13u
xmna  dout_n  q      stack   vss  sg13_lv_nmos  w=0.60u  l=0.13u   ; series pair, about 0.3u effective
xmnb  stack   iso_n  vss     vss  sg13_lv_nmos  w=0.60u  l=0.13u   ; off in sleep, so a collapsed q draws nothing
xmpo  dout    dout_n vdd     vdd  sg13_lv_pmos  w=1.00u  l=0.20u   ; long to cut its sleep leakage fourfold
xmno  dout    dout_n vss     vss  sg13_lv_nmos  w=0.50u  l=0.13u   ; 0.2 ns into an input and 10 fF at ss_cold
.ends gl_dout

* -----------------------------------------------------------------------------
* Well switch, vnw on vdd in fast mode and on vwwl in low-power mode
* -----------------------------------------------------------------------------
* Fast mode ties vnw to vdd even where vwwl is the higher rail. The PMOS with
* their source on vwwl then see up to 0.24 V of forward source-well bias once
* both rails are up, below junction turn-on.
* The former cross-coupled pair is left out. With either rail missing the
* switches below already tie vnw to the rail that is up, and in simulation the
* pair changed no settled level but leaked with the rails apart.
.subckt gl_well mode vnw vdd vwwl vss

* mode gates, vdd
xmip   mode_n   mode     vdd      vdd   sg13_lv_pmos  w=0.15u  l=0.20u   ; static, off in sleep, long to leak less
xmin   mode_n   mode     vss      vss   sg13_lv_nmos  w=0.15u  l=0.13u   ; static, minimum

* lp_n is low in low-power mode only once vwwl is up
* Otherwise vdd coming up first in low-power mode would feed the missing vwwl
* through xswd, xswb and xswa.
xgpm   lp_n     mode_n   vdd      vdd   sg13_lv_pmos  w=0.15u  l=0.20u   ; static, long to leak less
xgpw   lp_n     vwwl     vdd      vdd   sg13_lv_pmos  w=0.15u  l=0.20u   ; static, long to leak less
xgnm   lp_n     mode_n   lp_s     vss   sg13_lv_nmos  w=0.30u  l=0.13u   ; series pair, off in sleep
xgnw   lp_s     vwwl     vss      vss   sg13_lv_nmos  w=0.30u  l=0.13u   ; equal to xgnm

* mode level shifter, vwwl
* While vdd is missing, xlpi sets the low-power state, so vnw follows vwwl and
* xswd stays off. xlph then holds that state until vdd is within a PMOS
* threshold of vwwl, so with vwwl first in fast mode the vwwl-sourced PMOS see
* less than 0.46 V of forward well bias while vdd ramps. xlpc turns off once
* the shifter has flipped, so xlph leaks nothing in fast mode. The pair stands
* beside xlpi and not in its place, because without xlpi the coupling of vwwl
* into ls_b flipped the shifter while vwwl ramped alone at fs_hot.
xlpa   ls_a     ls_b     vwwl     vwwl  sg13_lv_pmos  w=0.15u  l=1.00u   ; weak, so a 0.76 V input flips it at sf_cold
xlpb   ls_b     ls_a     vwwl     vwwl  sg13_lv_pmos  w=0.15u  l=1.00u   ; equal to xlpa
xlpi   ls_a     vdd      vwwl     vwwl  sg13_lv_pmos  w=0.15u  l=2.00u   ; long, so xlna wins in fast mode and it leaks little
xlph   ls_a     vdd      lpc      vwwl  sg13_lv_pmos  w=4.00u  l=0.13u  ng=2   ; holds ls_a until vdd is within 0.39 V of vwwl at ff_hot
xlpc   lpc      ls_b     vwwl     vwwl  sg13_lv_pmos  w=4.00u  l=0.13u  ng=2   ; equal to xlph, off once ls_b is high
xlna   ls_a     lp_n     vss      vss   sg13_lv_nmos  w=0.30u  l=0.13u   ; beats xlpa and xlpi together at sf_cold
xlnb   ls_b     mode_n   vss      vss   sg13_lv_nmos  w=0.30u  l=0.13u   ; equal to xlna
xlnd   ls_b     ls_a     vss      vss   sg13_lv_nmos  w=0.15u  l=0.13u   ; holds ls_b low while vdd is missing

* switches
xswd   vnw      ls_a     vdd      vnw   sg13_lv_pmos  w=4.00u  l=0.20u  ng=2   ; fast mode, 0.26 pF within 2 ns at ss_cold, long to leak less
xswa   vnw_s    ls_b     vwwl     vnw   sg13_lv_pmos  w=4.00u  l=0.20u  ng=2   ; low-power mode, off at vgs 0 when vwwl is higher
xswb   vnw      lp_n     vnw_s    vnw   sg13_lv_pmos  w=4.00u  l=0.20u  ng=2   ; low-power mode, off at vgs 0 when vdd is higher

.ends gl_well

* -----------------------------------------------------------------------------
* Power control
* -----------------------------------------------------------------------------
.subckt gl_power clk sleep mode q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ gclk iso iso_n vdda vddp vnw vdd vwwl vss

* clock inverter
xmpc   clk_n    clk      vdd      vdd   sg13_lv_pmos  w=3.00u  l=0.13u   ; drives 8 um of clock-gate gates and the latch
xmnc   clk_n    clk      vss      vss   sg13_lv_nmos  w=1.50u  l=0.13u

* sleep latch, transparent while clk is low
xmpi1  lat_p    sleep    vdd      vdd   sg13_lv_pmos  w=0.15u  l=0.20u   ; off in sleep, long to leak less
xmpi2  lat_n    clk      lat_p    vdd   sg13_lv_pmos  w=0.15u  l=0.20u
xmni2  lat_n    clk_n    lat_s    vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmni1  lat_s    sleep    vss      vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmpl   sleep_l  lat_n    vdd      vdd   sg13_lv_pmos  w=0.60u  l=0.13u   ; fans out to gate, isolation and headers
xmnl   sleep_l  lat_n    vss      vss   sg13_lv_nmos  w=0.30u  l=0.13u
xmpf1  fb_p     sleep_l  vdd      vdd   sg13_lv_pmos  w=0.15u  l=0.13u   ; minimum keeper
xmpf2  lat_n    clk_n    fb_p     vdd   sg13_lv_pmos  w=0.15u  l=0.13u
xmnf2  lat_n    clk      fb_n     vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmnf1  fb_n     sleep_l  vss      vss   sg13_lv_nmos  w=0.15u  l=0.13u

* clock gate, sleep_l moves only while clk is low
* gclk drives the clock pins of the 22 sequencer registers, the enable latch and
* the access gate, 66 fF by the kit's typical Liberty. With a 2 um pair and a 0.5 um
* pull-down its falling edge took over 4 ns at 0.7 V and ss_cold, so every
* register's clock inverters switched slowly together. Now it rises in 1.6 ns and
* falls in 1.0 ns at 0.7 V and ss_cold.
xmpg1  gclk_p   sleep_l  vdd      vdd   sg13_lv_pmos  w=6.00u  l=0.13u   ; series pair, 10-90% rise 1.1 ns at 0.76 V ss_cold
xmpg2  gclk     clk_n    gclk_p   vdd   sg13_lv_pmos  w=6.00u  l=0.13u
xmng1  gclk     sleep_l  vss      vss   sg13_lv_nmos  w=0.50u  l=0.13u   ; holds gclk low in sleep
xmng2  gclk     clk_n    vss      vss   sg13_lv_nmos  w=2.00u  l=0.13u   ; 10-90% fall 0.7 ns at 0.76 V ss_cold

* isolation hold-off after wake
* The hold-off is a fixed delay, so it must stay longer than the vddp ramp at
* every corner and end, with the registers' reset recovery, before the first
* clock edge tWAKE = 7 ns after sleep falls. It is slowest with slow pmos when
* hot: iso_n rises 4.55 ns after sleep falls at ss, 85 C and 1.08 V, and 4.17
* to 5.00 ns over 10 mismatch samples there.
xmpd1  delay1   sleep_l  vdd      vdd   sg13_lv_pmos  w=0.15u  l=1.00u   ; slow rise sets the hold-off while vddp ramps
xmnd1  delay1   sleep_l  vss      vss   sg13_lv_nmos  w=0.30u  l=0.13u   ; fast reset on sleep entry
xmcd1  vss      delay1   vss      vss   sg13_lv_nmos  w=1.00u  l=1.00u   ; gate capacitor, no bias in sleep
xmpd2  delay2   delay1   vdd      vdd   sg13_lv_pmos  w=0.30u  l=0.13u   ; squares the slow edge
xmnd2  delay2   delay1   vss      vss   sg13_lv_nmos  w=0.15u  l=0.13u

* isolation drivers
xmpn1  iso_p    sleep_l  vdd      vdd   sg13_lv_pmos  w=2.00u  l=0.13u   ; series pair drives the reset and row nets
xmpn2  iso_n    delay2   iso_p    vdd   sg13_lv_pmos  w=2.00u  l=0.13u
xmnn1  iso_n    sleep_l  vss      vss   sg13_lv_nmos  w=1.00u  l=0.13u   ; asserts isolation within 1 ns at ss_cold
xmnn2  iso_n    delay2   vss      vss   sg13_lv_nmos  w=1.00u  l=0.13u
xmpo   iso      iso_n    vdd      vdd   sg13_lv_pmos  w=2.00u  l=0.13u   ; about 60 fF of row isolation gates
xmno   iso      iso_n    vss      vss   sg13_lv_nmos  w=1.00u  l=0.13u

* header gate drivers
xmpr   sleep_n  sleep_l  vdd      vdd   sg13_lv_pmos  w=0.60u  l=0.20u   ; off in sleep, long to leak less
xmnr   sleep_n  sleep_l  vss      vss   sg13_lv_nmos  w=0.30u  l=0.13u
xmpha  gate_a   sleep_n  vdd      vdd   sg13_lv_pmos  w=0.50u  l=0.13u   ; header a gate is about 0.1 pF
xmnha  gate_a   sleep_n  vss      vss   sg13_lv_nmos  w=0.30u  l=0.13u   ; vdda back within 2 ns at ss_cold
xmphp  gate_p   sleep_n  vdd      vdd   sg13_lv_pmos  w=2.00u  l=0.13u   ; header p off within a few ns, not timed
xmnhp  gate_p   sleep_n  vss      vss   sg13_lv_nmos  w=3.00u  l=0.13u   ; vddp at 95% within 2 ns at ss_cold

* headers and clamp
xmha   vdda     gate_a   vdd      vdd   sg13_lv_pmos  w=40u    l=0.20u  ng=8    ; 100 ohm, off current well below the array leakage
xmhp   vddp     gate_p   vdd      vdd   sg13_lv_pmos  w=300u   l=0.40u  ng=60   ; 27 ohm at fs_hot, where its drive is weakest
xmcl   vdda     vdda     vdd      vdd   sg13_lv_pmos  w=0.30u  l=0.50u   ; holds vdda near 0.72 V at fs_hot and 0.99 V at ff_hot

* well switch
xwell  mode     vnw      vdd      vwwl  vss   gl_well

* data outputs
xdo0   q0   iso_n  dout0   vdd  vss  gl_dout
xdo1   q1   iso_n  dout1   vdd  vss  gl_dout
xdo2   q2   iso_n  dout2   vdd  vss  gl_dout
xdo3   q3   iso_n  dout3   vdd  vss  gl_dout
xdo4   q4   iso_n  dout4   vdd  vss  gl_dout
xdo5   q5   iso_n  dout5   vdd  vss  gl_dout
xdo6   q6   iso_n  dout6   vdd  vss  gl_dout
xdo7   q7   iso_n  dout7   vdd  vss  gl_dout
xdo8   q8   iso_n  dout8   vdd  vss  gl_dout
xdo9   q9   iso_n  dout9   vdd  vss  gl_dout
xdo10  q10  iso_n  dout10  vdd  vss  gl_dout
xdo11  q11  iso_n  dout11  vdd  vss  gl_dout
xdo12  q12  iso_n  dout12  vdd  vss  gl_dout
xdo13  q13  iso_n  dout13  vdd  vss  gl_dout
xdo14  q14  iso_n  dout14  vdd  vss  gl_dout
xdo15  q15  iso_n  dout15  vdd  vss  gl_dout
.ends gl_power
