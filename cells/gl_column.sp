* -----------------------------------------------------------------------------
* gl_column.sp    bitline precharge, keeper and write driver
* -----------------------------------------------------------------------------
.subckt gl_column bl pre_n wd_en din sn mode vddp vss

* precharge
xmpc   bl     pre_n  vddp   vddp  sg13_lv_pmos  w=0.60u  l=0.13u   ; restores 21 fF in 0.45 ns at ss_cold, 55 uA peak

* keeper, low-power mode only
xmke   keep   mode   vddp   vddp  sg13_lv_pmos  w=0.15u  l=0.13u   ; minimum, off in fast mode
xmkp   bl     sn     keep   vddp  sg13_lv_pmos  w=0.15u  l=2.0u    ; 0.7 uA at the trip, a tenth of a read 0 at sf_cold

* write data and enable
xmpd   din_n  din    vddp   vddp  sg13_lv_pmos  w=0.60u  l=0.13u   ; drives two driver gates
xmnd   din_n  din    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u
xmpw   wd_n   wd_en  vddp   vddp  sg13_lv_pmos  w=0.60u  l=0.13u   ; drives the enable pmos
xmnw   wd_n   wd_en  vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u

* tri-state write driver
* The enable devices sit on the bitline side, so a din change with the driver
* off couples no charge onto bl.
xmpd2  drvp   din_n  vddp   vddp  sg13_lv_pmos  w=2.0u   l=0.13u   ; stack pulls bl to vddp in 0.33 ns at ss_cold
xmpd1  bl     wd_n   drvp   vddp  sg13_lv_pmos  w=2.0u   l=0.13u
xmnd1  bl     wd_en  drvn   vss   sg13_lv_nmos  w=1.0u   l=0.13u   ; stack pulls bl to 0 in 0.23 ns at ss_cold
xmnd2  drvn   din_n  vss    vss   sg13_lv_nmos  w=1.0u   l=0.13u
.ends gl_column
