[[section]]
name = "s01"
medium = "stacked"
traces = [{ layer = "Metal1", left = 0.0, width = 0.16 }]
