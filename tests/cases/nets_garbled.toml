# net file that is not valid TOML

[[net]]
name = "q1"
driver = "sg13g2_dfrbp_1/Q"
layer = "Metal2"
width_um = 0.2.1
length_um = 100.0
receiver = "sg13g2_dfrbp_1/D"
