rc step for the hand calculation of delay and slew
* 1 kOhm and 1 pF give RC = 1 ns, and the input rises in 1 ps from 1 ns on
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.tran 1p 9n 0 1p
.meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.end
