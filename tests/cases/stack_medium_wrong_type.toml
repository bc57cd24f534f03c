[[section]]
name = "s01"
medium = 4.1
traces = [{ layer = "Metal1", left = 0.0, width = 0.16 }]
