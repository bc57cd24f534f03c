kit low-voltage nmos with its gate ramped, for the thread count of the session
.lib cornerMOSlv.lib mos_tt
vdd d 0 1.2
vg g 0 pwl(0 0 1n 1.2)
xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.tran 1p 2n
.meas tran drain find i(vdd) at=2n
.end
