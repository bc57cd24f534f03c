[[section]]
name = "s01"
medium = "homogeneous"
traces = [{ layer = "Metal1", left = 0.0, width = 0.16, wall_angle = 75.0 }]
