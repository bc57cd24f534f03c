rc deck with a capacitor line that ngspice cannot parse
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p 3 4 5 nothing
.tran 1p 10n
.end
