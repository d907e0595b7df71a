* -----------------------------------------------------------------------------
* gl_sense.sp     skewed-inverter sense and output latch
* -----------------------------------------------------------------------------
.subckt gl_sense bl le q sn vddp vss
.ends gl_sense
