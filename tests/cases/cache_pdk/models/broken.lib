.lib mos_tt
.include absent.lib
.endl mos_tt
