[[section]]
name = "s01"
medium = "reduced"
traces = [{ layer = "Metal1", left = 0.0, width = 0.16, wall_angle = "steep" }]
