* -----------------------------------------------------------------------------
* gl_replica.sp    replica cell wired to read 0
* -----------------------------------------------------------------------------
.subckt gl_replica bl wl vdda nw vss

* read path of a cell holding 0
xt1   bl  wl    q    vss  sg13_lv_nmos  w=0.15u  l=0.35u   ; equal to the bitcell access
xt2n  qf  vdda  q    vss  sg13_lv_nmos  w=0.50u  l=0.13u   ; equal to the bitcell feedback gate
xn2   qf  vdda  vss  vss  sg13_lv_nmos  w=0.50u  l=0.13u   ; equal to the bitcell inv2 pull-down

* rest of the cell, as it sits holding 0
xp2   qf  vdda  vdda nw   sg13_lv_pmos  w=0.15u  l=0.13u   ; off
xt2p  qf  vdda  q    nw   sg13_lv_pmos  w=0.15u  l=0.13u   ; off, as the closed gate's pmos with q and qf at 0
xn1   qb  q     vss  vss  sg13_lv_nmos  w=0.80u  l=0.13u   ; inv1 loads q as in a data cell
xp1   qb  q     vdda nw   sg13_lv_pmos  w=0.15u  l=0.13u   ; qb drives nothing here
.ends gl_replica
