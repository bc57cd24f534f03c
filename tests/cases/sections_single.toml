# one trace, so cap2d has no coupling capacitance to compare

[[section]]
name = "single"
medium = "homogeneous"
traces = [
  { layer = "Metal1", left = 0.0, width = 0.16 },
]
