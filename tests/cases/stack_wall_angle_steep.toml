# atan(2 * 0.42 / 0.16) is 79.2 degrees for Metal1 at its minimum width
[[section]]
name = "s01"
medium = "reduced"
traces = [{ layer = "Metal1", left = 0.0, width = 0.16, wall_angle = 75.0 }]
