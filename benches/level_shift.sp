scratch device check
vd d 0 {vwwl}
vg g 0 {vlp}
xn d g 0 0 sg13_lv_nmos w=1u l=0.13u
vd2 d2 0 0
vg2 g2 0 0
xp d2 g2 dp dp sg13_lv_pmos w=1u l=0.13u
vdp dp 0 {vwwl}
.control
op
echo "in = $&i(vd)"
echo "ip = $&i(vd2)"
.endc
.end
