[[section]]
name = "s01"
medium = [ { top = 1.0, eps = 4.0 }, { er = 1.0 } ]
traces = [{ layer = "Metal1", left = 0.0, width = 0.16 }]
