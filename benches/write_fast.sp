gislatch fast-mode write of 1, wordline at the array supply

* -----------------------------------------------------------------------------
* write_fast.sp    fast-mode write of 1 into one bitcell
* -----------------------------------------------------------------------------

* supplies
vdd   vdd  0  {vdd}

* controls through 500 ohm with 100 ps edges
vwl   wls  0  pwl(0 0 1.5n 0 1.6n {vdd} 4.5n {vdd} 4.6n 0)
rwl   wls  wl 500
vw    ws   0  pwl(0 {vdd} 1n {vdd} 1.1n 0 4n 0 4.1n {vdd})
rw    ws   w  500
vwb   wbs  0  pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
rwb   wbs  wb 500

* bitline held high by the write driver
vbl   bls  0  {vdd}
rbl   bls  bl 2k
xcbl  bl   0  cparasitic c=21f

xcell bl wl w wb vdd vdd 0 gl_bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd} v(xcell.qf)=0

.control
tran 5p 7n 0 20p
meas tran q_pass_v find v(xcell.q) at=3.9n
meas tran qb_open_v find v(xcell.qb) at=3.9n
meas tran q_end find v(xcell.q) at=7n
meas tran qb_end find v(xcell.qb) at=7n
let half = v(vdd)[0]/2
let written = (q_end gt half) * (qb_end lt half)
echo "q_pass_v = $&q_pass_v"
echo "written = $&written"
rusage all
.endc
.end
