transistor deck whose model is defined nowhere
vdd d 0 1.2
vg g 0 pwl(0 0 1n 1.2)
m1 d g 0 0 nmos_missing w=1u l=1u
.tran 1p 2n
.end
