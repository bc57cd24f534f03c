# nets for the ladder bench: one that runs, and one wider than its layer's per-length table

[[net]]
name = "runs"
driver = "sg13g2_dfrbp_1/Q"
layer = "Metal2"
width_um = 0.3
length_um = 120.0
spacing_um = 0.42
receiver = "sg13g2_dfrbp_1/D"

[[net]]
name = "too_wide"
driver = "sg13g2_dlhq_1/Q"
layer = "Metal2"
width_um = 50.0
length_um = 120.0
receiver = "sg13g2_dfrbp_1/D"
