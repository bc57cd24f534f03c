# Metal1 runs from 1.48 to 1.90 um in the kit's stack
[[section]]
name = "s01"
medium = [ { top = 1.6, er = 4.1 }, { er = 1.0 } ]
traces = [{ layer = "Metal1", left = 0.0, width = 0.16 }]
