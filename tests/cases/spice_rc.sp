rc step response for the spice session tests
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.tran 1p 10n
.meas tran half when v(out)=0.5 rise=1
.end
