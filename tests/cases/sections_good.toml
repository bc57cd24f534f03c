# three sections for the stack built in the geometry unit test

[[section]]
name = "pair"
medium = "homogeneous"
traces = [
  { layer = "Metal1", left = 0.5, width = 0.16 },
  { layer = "Metal1", left = 0, width = 0.32 },
]

[[section]]
name = "stacked"
medium = "homogeneous"
traces = [
  { layer = "Metal2", left = 0.0, width = 0.2 },
  { layer = "Metal1", left = 0.165, width = 0.16 },
  { layer = "Metal1", left = 0.0, width = 0.16 },
]

[[section]]
name = "top"
medium = "homogeneous"
traces = [{ layer = "TopMetal1", left = -1.5, width = 1.5 }]
