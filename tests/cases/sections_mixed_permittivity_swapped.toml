[[section]]
name = "s01"
medium = "homogeneous"
traces = [
  { layer = "TopMetal1", left = 2.0, width = 1.5 },
  { layer = "Metal1", left = 0.0, width = 0.16 },
]
