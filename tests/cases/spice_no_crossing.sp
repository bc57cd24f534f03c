rc step response measured at a level the output never reaches
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.tran 1p 10n
.meas tran above when v(out)=2 rise=1
.end
