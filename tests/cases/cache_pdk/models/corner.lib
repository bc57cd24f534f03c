* corner library of the project's cache tests
.lib mos_tt
.param corner = 0
.include device.lib
.endl mos_tt
.lib mos_ss
.param corner = 1
.include device.lib
.include mismatch.lib
.endl mos_ss
