# cross-sections written for the layered media: traces of two metals in one section, synthetic
# stacks of strongly unequal permittivity on either side of the traces, and three regions

[[section]]
name = "l01_Metal1_Metal2_reduced"
medium = "reduced"
traces = [
  { layer = "Metal1", left = 0.0, width = 0.16 },
  { layer = "Metal1", left = 0.34, width = 0.16 },
  { layer = "Metal2", left = 0.17, width = 0.2 },
]

[[section]]
name = "l02_Metal5_TopMetal1_reduced"
medium = "reduced"
traces = [
  { layer = "Metal5", left = 0.0, width = 0.4 },
  { layer = "TopMetal1", left = 0.5, width = 1.5 },
  { layer = "Metal5", left = 0.7, width = 0.2, wall_angle = 84.0 },
]

[[section]]
name = "l03_Metal1_low_under_high"
medium = [{ top = 1.2, er = 4.0 }, { er = 7.5 }]
traces = [
  { layer = "Metal1", left = 0.0, width = 0.16 },
  { layer = "Metal1", left = 0.34, width = 0.32 },
  { layer = "Metal1", left = 0.9, width = 0.8 },
]

[[section]]
name = "l04_Metal1_high_under_low"
medium = [{ top = 1.2, er = 7.5 }, { er = 4.0 }]
traces = [
  { layer = "Metal1", left = 0.0, width = 0.4 },
  { layer = "Metal1", left = 0.6, width = 0.16 },
]

[[section]]
name = "l05_Metal2_interface_above"
medium = [{ top = 3.2, er = 4.0 }, { er = 7.5 }]
traces = [
  { layer = "Metal2", left = 0.0, width = 0.2 },
  { layer = "Metal2", left = 0.41, width = 1.0 },
]

[[section]]
name = "l06_Metal2_touching_interface"
medium = [{ top = 2.89, er = 4.0 }, { er = 7.5 }]
traces = [
  { layer = "Metal2", left = 0.0, width = 0.5 },
  { layer = "Metal2", left = 0.8, width = 0.5 },
]

[[section]]
name = "l07_Metal1_three_regions"
medium = [{ top = 1.2, er = 4.0 }, { top = 2.1, er = 7.5 }, { er = 1.0 }]
traces = [
  { layer = "Metal1", left = 0.0, width = 0.3 },
  { layer = "Metal1", left = 0.5, width = 0.3 },
  { layer = "Metal1", left = 1.0, width = 0.3 },
  { layer = "Metal1", left = 1.5, width = 0.3 },
]

[[section]]
name = "l08_Metal3_slanted_high_above"
medium = [{ top = 3.0, er = 4.0 }, { er = 7.5 }]
traces = [
  { layer = "Metal3", left = 0.0, width = 0.6, wall_angle = 80.0 },
  { layer = "Metal3", left = 0.9, width = 0.6, wall_angle = 80.0 },
]
