* The cells of bench write_margin
* gl_bitcell
.subckt gl_bitcell bl wl w wb vdda nw vss
xt1 bl wl q vss sg13_lv_nmos w=0.15u l=0.35u
xn1 qb q vss vss sg13_lv_nmos w=0.80u l=0.13u
xp1 qb q vdda nw sg13_lv_pmos w=0.15u l=0.13u
xn2 qf qb vss vss sg13_lv_nmos w=0.50u l=0.13u
xp2 qf qb vdda nw sg13_lv_pmos w=0.15u l=0.13u
xt2n qf w q vss sg13_lv_nmos w=0.50u l=0.13u
xt2p qf wb q nw sg13_lv_pmos w=0.15u l=0.13u
.ends gl_bitcell
