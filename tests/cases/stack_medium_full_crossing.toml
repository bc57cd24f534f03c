# TopMetal2 runs from 11.63 to 14.63 um, across the boundary of the two oxTopMetal2 listings at 13.13 um
[[section]]
name = "s01"
medium = "full"
traces = [{ layer = "TopMetal2", left = 0.0, width = 2.0 }]
