# nets for the net reader: one between grounded neighbours, one alone and one with whole numbers

[[net]]
name = "q_metal2"
driver = "sg13g2_dfrbp_1/Q"
layer = "Metal2"
width_um = 0.2
length_um = 100.0
spacing_um = 0.21
receiver = "sg13g2_dfrbp_1/D"

[[net]]
name = "q_topmetal1"
driver = "sg13g2_dlhq_1/Q"
layer = "TopMetal1"
width_um = 1.64
length_um = 1000.0
receiver = "sg13g2_dfrbp_1/D"

[[net]]
name = "qn_metal3"
driver = "sg13g2_dfrbp_1/Q_N"
layer = "Metal3"
width_um = 1
length_um = 250
receiver = "sg13g2_dlhq_1/D"
