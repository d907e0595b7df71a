* -----------------------------------------------------------------------------
* gl_sense.sp     skewed-inverter sense and output latch
* -----------------------------------------------------------------------------
.subckt gl_sense bl le iso_n q sn vddp vss

* skewed sense inverter
xmps   sn     bl     vddp   vddp  sg13_lv_pmos  w=2.0u   l=0.13u  ng=2   ; 13 to 1 lifts the trip to 0.55 vddp at ss_cold
xmns   sn     bl     vss    vss   sg13_lv_nmos  w=0.15u  l=0.13u         ; minimum length has the highest threshold here

* latch enable
xmpe   le_n   le     vddp   vddp  sg13_lv_pmos  w=0.30u  l=0.13u   ; drives two gates
xmne   le_n   le     vss    vss   sg13_lv_nmos  w=0.15u  l=0.13u   ; minimum

* input gate, open while le is high
xmpt   sn     le_n   store  vddp  sg13_lv_pmos  w=0.30u  l=0.13u   ; overwrites the held state in 0.26 ns at ss_cold
xmnt   sn     le     store  vss   sg13_lv_nmos  w=0.30u  l=0.13u

* output inverter
xmpq   q      store  vddp   vddp  sg13_lv_pmos  w=1.0u   l=0.13u   ; dout gate and about 20 fF of route
xmnq   q      store  vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u

* feedback, on while le is low
xmpf1  hold_p q      vddp   vddp  sg13_lv_pmos  w=0.15u  l=0.13u   ; minimum, loses to the input gate
xmpf2  store  le     hold_p vddp  sg13_lv_pmos  w=0.15u  l=0.13u
xmnf2  store  le_n   hold_n vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmnf1  hold_n q      vss    vss   sg13_lv_nmos  w=0.15u  l=0.13u

* preset, q low while isolated
* In sleep both latch nodes collapse with vddp, and on wake the latch would
* resolve by a race that q wins. Holding store high until isolation ends keeps
* dout low from wake to the first read.
xmpp   store  iso_n  vddp   vddp  sg13_lv_pmos  w=0.30u  l=0.13u   ; beats the 0.15u feedback stack, off at vgs 0 once awake
.ends gl_sense
