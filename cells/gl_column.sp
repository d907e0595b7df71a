* -----------------------------------------------------------------------------
* gl_column.sp    bitline precharge, keeper and write driver
* -----------------------------------------------------------------------------
.subckt gl_column bl pre_n wd_en din sn mode vddp vss

* precharge
xmpc  bl     pre_n  vddp   vddp  sg13_lv_pmos  w=0.60u  l=0.13u   ; 70 uA peak at ss_cold keeps 17 columns near 1.2 mA

* keeper, low-power mode only
xmke  keep   mode   vddp   vddp  sg13_lv_pmos  w=0.15u  l=0.13u   ; off in fast mode
xmkp  bl     sn     keep   vddp  sg13_lv_pmos  w=0.15u  l=2.0u    ; 0.7 uA at the trip, a tenth of a read 0 at sf_cold

* write data and enable
xmpd  din_n  din    vddp   vddp  sg13_lv_pmos  w=0.60u  l=0.13u
xmnd  din_n  din    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u
xmpw  wd_n   wd_en  vddp   vddp  sg13_lv_pmos  w=0.60u  l=0.13u
xmnw  wd_n   wd_en  vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u

* tri-state write driver, enable devices on the bitline side
xmpd2 drvp   din_n  vddp   vddp  sg13_lv_pmos  w=2.0u   l=0.13u   ; pulls 21 fF to vddp in 0.5 ns at ss_cold
xmpd1 bl     wd_n   drvp   vddp  sg13_lv_pmos  w=2.0u   l=0.13u
xmnd1 bl     wd_en  drvn   vss   sg13_lv_nmos  w=1.0u   l=0.13u   ; pulls 21 fF to 0 in 0.5 ns at ss_cold
xmnd2 drvn   din_n  vss    vss   sg13_lv_nmos  w=1.0u   l=0.13u
.ends gl_column
