gislatch well switch, vnw at power-up in both modes and at the rail extremes

* -----------------------------------------------------------------------------
* well_switch.sp    gl_power well switch over modes and rail extremes
* -----------------------------------------------------------------------------

* rails in mV and mode, changed by alterparam in the control block
.param vcore_mv = 1080
.param vrail_mv = 1080
.param fast     = 1
.param vcore    = {vcore_mv/1000}
.param vrail    = {vrail_mv/1000}
.param tramp    = 10n

* The measure times in the control block assume the 10 ns ramp.

* supplies through 1 ohm, ramped together from 0
vsupd   supd    0  pwl(0 0  {tramp} {vcore})
rsupd   supd    vddi   1
vsupw   supw    0  pwl(0 0  {tramp} {vrail})
rsupw   supw    vwwli  1

* pins, clock and sleep low, mode driven from vdd
vmode   mode_i  0  pwl(0 0  {tramp} {fast*vcore})
xbmode  mode    mode_i  vddi  0  sg13g2_buf_1

* block under test
xpwr  0 0 mode 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+     gclk iso iso_n vdda vddp vnw vddi vwwli 0 gl_power
xcvdda  vdda  0  cparasitic c=1p
xcvddp  vddp  0  cparasitic c=1p

* vnw load of the 16 rows
* The rows hold 192 PMOS on vnw, 176 with their source on vwwl (78.4 um in
* all) and 16 read pull-ups with their source on vdda (32 um). Their p+
* junctions come from the lumped devices below, about 0.1 pF. The n-well of
* about 800 um2 and 120 um of edge adds about 0.14 pF to the substrate and the
* route about 30 fF, so vnw carries about 0.26 pF in all at 1.2 V.
xjw     0     vwwli  vwwli  vnw  sg13_lv_pmos  w=73.5u  l=0.13u
xjr     0     vdda   vdda   vnw  sg13_lv_pmos  w=30u    l=0.13u
xcvnw   vnw   0  cparasitic c=170f

* one row switching, its level shifters, write pull-up and read pull-up
xagw    wd    vwwli  vwwli  vnw  sg13_lv_pmos  w=4.9u   l=0.13u
xagr    wd    vdda   vdda   vnw  sg13_lv_pmos  w=2u     l=0.13u
vwd     wd_i  0  pwl(0 0  120n 0  120.1n {vrail}  140n {vrail}  140.1n 0)
rwd     wd_i  wd  100

.control
save v(vddi) v(vwwli) v(vnw)
let gap_lp_worst   = 0
let gap_fast_worst = 0
let bump_worst     = 0

foreach mode 1 0
  if $mode = 1
    set cores = ( 1080 1320 )
    set name  = fast
  else
    set cores = ( 760 840 )
    set name  = lp
  end
  foreach core $cores
    foreach rail 1080 1320
      alterparam fast = $mode
      alterparam vcore_mv = $core
      alterparam vrail_mv = $rail
      reset
      tran 0.1n 170n 0 0.5n

      * gap to vdd in fast mode, to the higher rail in low-power mode
      if $mode = 1
        let target = v(vddi)
      else
        let target = v(vddi)*(v(vddi) gt v(vwwli)) + v(vwwli)*(v(vddi) le v(vwwli))
      end
      let gap = (target - v(vnw))*1e3
      meas tran gap5 find gap at=15n
      meas tran gap100 find gap at=110n
      meas tran vnw0 find v(vnw) at=119n
      meas tran vnwhi max v(vnw) from=120n to=170n
      meas tran vnwlo min v(vnw) from=120n to=170n
      let bump = (vnwhi - vnw0)*1e3
      let dip  = (vnw0 - vnwlo)*1e3
      let bump = bump*(bump ge dip) + dip*(bump lt dip)
      echo "gap_{$name}_{$core}_{$rail}_5ns_mv = $&gap5"
      echo "gap_{$name}_{$core}_{$rail}_mv = $&gap100"
      echo "bump_{$name}_{$core}_{$rail}_mv = $&bump"

      * worst cases, kept in the const plot
      let gapabs = abs(gap100)
      set gapval  = "$&gapabs"
      set bumpval = "$&bump"
      setplot const
      if $mode = 1
        let gap_fast_worst = gap_fast_worst*(gap_fast_worst ge $gapval) + $gapval*(gap_fast_worst lt $gapval)
      else
        let gap_lp_worst = gap_lp_worst*(gap_lp_worst ge $gapval) + $gapval*(gap_lp_worst lt $gapval)
      end
      let bump_worst = bump_worst*(bump_worst ge $bumpval) + $bumpval*(bump_worst lt $bumpval)
      destroy all
    end
  end
end

* summary
let well_gap_lp_mv   = gap_lp_worst
let well_gap_fast_mv = gap_fast_worst
let well_bump_mv     = bump_worst
echo "well_gap_lp_mv = $&well_gap_lp_mv"
echo "well_gap_fast_mv = $&well_gap_fast_mv"
echo "well_bump_mv = $&well_bump_mv"
rusage all
.endc
.end
