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

[[point]]
name = "p2"
corner = "slow_1p08V_125C"
driver = "sg13g2_dlhq_1/Q"
related_pin = "CLK"
input_slew_ns = 0.5
layer = "Metal1"
width_um = 0.16
length_um = 100
receiver = "sg13g2_dfrbp_1/D"
