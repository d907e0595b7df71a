gislatch read snm, butterfly of one cell in the read condition

* -----------------------------------------------------------------------------
* snm.sp    read butterfly of one bitcell
* -----------------------------------------------------------------------------

* supplies and read condition
vdd   vdd  0  {vdd}
rbl   vdd  bl 1
rwl   vdd  wl 1
rw    vdd  w  1
vwb   wb   0  0

xcell bl wl w wb vdd vdd 0 gl_bitcell

* loop break: one node at a time is tied to the sweep
vsw   sw   0  0
rq    sw   xcell.q   1e12
rqb   sw   xcell.qb  1e12

.control
op
let vmax = v(vdd)
set vtop = $&vmax
set wr_singlescale
set wr_vecnames
set wr_precision = 7

* inv1 curve, q forced
alter rq  = 1m
dc vsw 0 $vtop 2m
wrdata snm_inv1.txt v(xcell.qb) v(vdd)

* inv2 through the closed gate with t1 on, qb forced
alter rq  = 1e12
alter rqb = 1m
dc vsw 0 $vtop 2m
wrdata snm_inv2.txt v(xcell.q) v(vdd)

echo "snm_vdd_v = $vtop"
rusage all
.endc
.end
