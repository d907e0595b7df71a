* -----------------------------------------------------------------------------
* gl_bitcell.sp    7T latch bitcell
* -----------------------------------------------------------------------------
.subckt gl_bitcell bl wl w wb vdda nw vss

* access
xt1   bl  wl  q    vss  sg13_lv_nmos  w=0.15u  l=0.35u   ; long l passes 0.62 V at ss_cold and keeps the read bump small

* inv1, q to qb
xn1   qb  q   vss  vss  sg13_lv_nmos  w=0.80u  l=0.13u   ; trips at 0.49 V at ss_cold, below the level t1 passes
xp1   qb  q   vdda nw   sg13_lv_pmos  w=0.15u  l=0.13u   ; minimum

* inv2, qb to qf
xn2   qf  qb  vss  vss  sg13_lv_nmos  w=0.50u  l=0.13u   ; with xt2n, 3 times t1 on a read 0
xp2   qf  qb  vdda nw   sg13_lv_pmos  w=0.15u  l=0.13u   ; minimum

* t2, feedback gate qf to q
xt2n  qf  w   q    vss  sg13_lv_nmos  w=0.50u  l=0.13u   ; in series with xn2 on a read 0
xt2p  qf  wb  q    nw   sg13_lv_pmos  w=0.15u  l=0.13u   ; minimum, restores a full 1 after a write
.ends gl_bitcell
