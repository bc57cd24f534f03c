# the long wire of the fixed points with the other driver at each corner, written after a review run showed
# that the rising wire-end slew miss follows the wire; these points are listed misses and do not gate

[[point]]
name = "probe01"
corner = "typ_1p20V_25C"
driver = "sg13g2_dlhq_1/Q"
related_pin = "GATE"
input_slew_ns = 0.135
layer = "Metal1"
width_um = 0.16
length_um = 3485.3
receiver = "sg13g2_dfrbp_1/D"

[[point]]
name = "probe02"
corner = "slow_1p08V_125C"
driver = "sg13g2_dfrbp_1/Q"
related_pin = "CLK"
input_slew_ns = 0.135
layer = "Metal1"
width_um = 0.16
length_um = 3485.3
receiver = "sg13g2_dfrbp_1/D"
