[[section]]
name = "s01"
medium = "homogeneous"
traces = [{ layer = "GatPoly", left = 0.0, width = 0.13 }]
