# media other than the homogeneous one, read against the kit's stack

[[section]]
name = "reduced_mixed"
medium = "reduced"
traces = [
  { layer = "TopMetal2", left = 2.0, width = 2.0 },
  { layer = "TopMetal1", left = 0.0, width = 1.5 },
]

[[section]]
name = "full_metal1"
medium = "full"
traces = [{ layer = "Metal1", left = 0.0, width = 0.16 }]

[[section]]
name = "listed"
medium = [ { top = 1.07, er = 4.0 }, { top = 2.4, er = 7.5 }, { er = 1 } ]
traces = [
  { layer = "Metal1", left = 0.0, width = 0.16 },
  { layer = "Metal1", left = 0.34, width = 1.0, wall_angle = 75.0 },
]
