# one point at the typical corner, none at the slow one

[[point]]
name = "p1"
corner = "typ_1p20V_25C"
driver = "sg13g2_dfrbp_1/Q"
related_pin = "CLK"
input_slew_ns = 0.2345
layer = "Metal2"
width_um = 0.32
length_um = 164.5
spacing_um = 0.385
receiver = "sg13g2_dfrbp_1/D"
