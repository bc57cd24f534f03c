# net file whose net has no length

[[net]]
name = "q1"
driver = "sg13g2_dfrbp_1/Q"
layer = "Metal2"
width_um = 0.2
receiver = "sg13g2_dfrbp_1/D"
