gislatch bitcell sizing sweep, access threshold and inv1 trip

* -----------------------------------------------------------------------------
* bitcell_vt.sp    access threshold and inv1 trip sweep
* -----------------------------------------------------------------------------

vdd  vdd 0 {vdd}

* access device as source follower, 100 nA sink
xa1  vdd vdd qa1 0 sg13_lv_nmos w=0.15u l=0.13u
xa2  vdd vdd qa2 0 sg13_lv_nmos w=0.15u l=0.18u
xa3  vdd vdd qa3 0 sg13_lv_nmos w=0.15u l=0.25u
xa4  vdd vdd qa4 0 sg13_lv_nmos w=0.15u l=0.35u
xa5  vdd vdd qa5 0 sg13_lv_nmos w=0.30u l=0.13u
xa6  vdd vdd qa6 0 sg13_lv_nmos w=0.30u l=0.18u
xa7  vdd vdd qa7 0 sg13_lv_nmos w=0.30u l=0.25u
xa8  vdd vdd qa8 0 sg13_lv_nmos w=0.30u l=0.35u
ia1  qa1 0 100n
ia2  qa2 0 100n
ia3  qa3 0 100n
ia4  qa4 0 100n
ia5  qa5 0 100n
ia6  qa6 0 100n
ia7  qa7 0 100n
ia8  qa8 0 100n

* access device read current, storage node held at 0.1 V
vqr  qr 0 0.1
xr1  vdd_r1 vdd qr 0 sg13_lv_nmos w=0.15u l=0.25u
vm1  vdd vdd_r1 0
xr2  vdd_r2 vdd qr 0 sg13_lv_nmos w=0.15u l=0.35u
vm2  vdd vdd_r2 0
xr3  vdd_r3 vdd qr 0 sg13_lv_nmos w=0.30u l=0.25u
vm3  vdd vdd_r3 0
xr4  vdd_r4 vdd qr 0 sg13_lv_nmos w=0.30u l=0.35u
vm4  vdd vdd_r4 0

* inv1 candidates, pmos at minimum
vin  vin 0 0
xn1  o1 vin 0 0 sg13_lv_nmos w=0.30u l=0.13u
xp1  o1 vin vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn2  o2 vin 0 0 sg13_lv_nmos w=0.50u l=0.13u
xp2  o2 vin vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn3  o3 vin 0 0 sg13_lv_nmos w=0.80u l=0.13u
xp3  o3 vin vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn4  o4 vin 0 0 sg13_lv_nmos w=1.20u l=0.13u
xp4  o4 vin vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn5  o5 vin 0 0 sg13_lv_nmos w=0.80u l=0.13u
xp5  o5 vin vdd vdd sg13_lv_pmos w=0.15u l=0.30u

.control
op
let k = 1
while k <= 8
  let vq = v(qa{$&k})
  let vt = v(vdd) - vq
  echo "pass_w{$&k}_v = $&vq"
  let k = k + 1
end
let k = 1
while k <= 4
  let ir = i(vm{$&k})*1e6
  echo "iread_r{$&k}_ua = $&ir"
  let k = k + 1
end
dc vin 0 1.32 2m
let half = v(vdd)[0]/2
let k = 1
while k <= 5
  meas dc trip{$&k} when v(o{$&k})=half fall=1
  let t = trip{$&k}
  echo "trip_inv{$&k}_v = $&t"
  let k = k + 1
end
rusage all
.endc
.end
