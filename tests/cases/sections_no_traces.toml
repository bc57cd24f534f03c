[[section]]
name = "s01"
medium = "homogeneous"
traces = []
