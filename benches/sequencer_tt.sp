delay cell probe
vsup vddp 0 {vdd}
vin a 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)
x1 b a vddp 0 sg13g2_dlygate4sd1_1
x2 c a vddp 0 sg13g2_dlygate4sd2_1
x3 d a vddp 0 sg13g2_dlygate4sd3_1
x4 e a vddp 0 sg13g2_buf_1
.control
tran 10p 12n 0 10p
meas tran t1 trig v(a) val=0.6 rise=1 targ v(b) val=0.6 rise=1
meas tran t2 trig v(a) val=0.6 rise=1 targ v(c) val=0.6 rise=1
meas tran t3 trig v(a) val=0.6 rise=1 targ v(d) val=0.6 rise=1
meas tran t4 trig v(a) val=0.6 rise=1 targ v(e) val=0.6 rise=1
echo "d1 = $&t1"
echo "d2 = $&t2"
echo "d3 = $&t3"
echo "b1 = $&t4"
.endc
.end
