gislatch write margin, bitline sweeps of one cell in the low-power write condition

* -----------------------------------------------------------------------------
* write_margin.sp    write trip points of one bitcell
* -----------------------------------------------------------------------------

* supplies, feedback open, wordline on the write rail
vdd   vdd  0  {vdd}
vwl   vwwl 0  {vwwl}
rwl   vwwl wl 1
vw    w    0  0
rwb   vdd  wb 1

xcell bl wl w wb vdd vdd 0 gl_bitcell

* bitline through the write driver's on resistance
vbl   bls  0  0
rbl   bls  bl 2k

.control
op
let vmax = v(vdd)
set vtop = $&vmax
set wr_singlescale
set wr_vecnames
set wr_precision = 7

* write 0, bitline falls from the supply
dc vbl $vtop 0 -2m
wrdata wm_write0.txt v(xcell.qb) v(xcell.q) v(bl) v(vdd)

* write 1, bitline rises from ground
dc vbl 0 $vtop 2m
wrdata wm_write1.txt v(xcell.qb) v(xcell.q) v(bl) v(vdd)

echo "wm_vdd_v = $vtop"
rusage all
.endc
.end
