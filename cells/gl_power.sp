* -----------------------------------------------------------------------------
* gl_power.sp     headers, clamp, sleep control and outputs
* -----------------------------------------------------------------------------
.subckt gl_power clk sleep q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 gclk iso iso_n vdda vddp vnw vdd vwwl vss
.ends gl_power
