# net file whose length is not finite

[[net]]
name = "q1"
driver = "sg13g2_dfrbp_1/Q"
layer = "Metal2"
width_um = 0.2
length_um = inf
receiver = "sg13g2_dfrbp_1/D"
