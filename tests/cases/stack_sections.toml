# per routing metal: a single trace, three traces and a wide trace with a neighbour, at the kit's minimum width and spacing

[[section]]
name = "metal1_single"
medium = "reduced"
traces = [
  { layer = "Metal1", left = 0.0, width = 0.16 },
]

[[section]]
name = "metal1_three"
medium = "reduced"
traces = [
  { layer = "Metal1", left = 0.0, width = 0.16 },
  { layer = "Metal1", left = 0.34, width = 0.16 },
  { layer = "Metal1", left = 0.68, width = 0.16 },
]

[[section]]
name = "metal1_wide"
medium = "reduced"
traces = [
  { layer = "Metal1", left = 0.0, width = 1.6 },
  { layer = "Metal1", left = 1.78, width = 0.16 },
]

[[section]]
name = "metal2_single"
medium = "reduced"
traces = [
  { layer = "Metal2", left = 0.0, width = 0.2 },
]

[[section]]
name = "metal2_three"
medium = "reduced"
traces = [
  { layer = "Metal2", left = 0.0, width = 0.2 },
  { layer = "Metal2", left = 0.41, width = 0.2 },
  { layer = "Metal2", left = 0.82, width = 0.2 },
]

[[section]]
name = "metal2_wide"
medium = "reduced"
traces = [
  { layer = "Metal2", left = 0.0, width = 2.0 },
  { layer = "Metal2", left = 2.21, width = 0.2 },
]

[[section]]
name = "metal3_single"
medium = "reduced"
traces = [
  { layer = "Metal3", left = 0.0, width = 0.2 },
]

[[section]]
name = "metal3_three"
medium = "reduced"
traces = [
  { layer = "Metal3", left = 0.0, width = 0.2 },
  { layer = "Metal3", left = 0.41, width = 0.2 },
  { layer = "Metal3", left = 0.82, width = 0.2 },
]

[[section]]
name = "metal3_wide"
medium = "reduced"
traces = [
  { layer = "Metal3", left = 0.0, width = 2.0 },
  { layer = "Metal3", left = 2.21, width = 0.2 },
]

[[section]]
name = "metal4_single"
medium = "reduced"
traces = [
  { layer = "Metal4", left = 0.0, width = 0.2 },
]

[[section]]
name = "metal4_three"
medium = "reduced"
traces = [
  { layer = "Metal4", left = 0.0, width = 0.2 },
  { layer = "Metal4", left = 0.41, width = 0.2 },
  { layer = "Metal4", left = 0.82, width = 0.2 },
]

[[section]]
name = "metal4_wide"
medium = "reduced"
traces = [
  { layer = "Metal4", left = 0.0, width = 2.0 },
  { layer = "Metal4", left = 2.21, width = 0.2 },
]

[[section]]
name = "metal5_single"
medium = "reduced"
traces = [
  { layer = "Metal5", left = 0.0, width = 0.2 },
]

[[section]]
name = "metal5_three"
medium = "reduced"
traces = [
  { layer = "Metal5", left = 0.0, width = 0.2 },
  { layer = "Metal5", left = 0.41, width = 0.2 },
  { layer = "Metal5", left = 0.82, width = 0.2 },
]

[[section]]
name = "metal5_wide"
medium = "reduced"
traces = [
  { layer = "Metal5", left = 0.0, width = 2.0 },
  { layer = "Metal5", left = 2.21, width = 0.2 },
]

[[section]]
name = "topmetal1_single"
medium = "reduced"
traces = [
  { layer = "TopMetal1", left = 0.0, width = 1.5 },
]

[[section]]
name = "topmetal1_three"
medium = "reduced"
traces = [
  { layer = "TopMetal1", left = 0.0, width = 1.5 },
  { layer = "TopMetal1", left = 3.0, width = 1.5 },
  { layer = "TopMetal1", left = 6.0, width = 1.5 },
]

[[section]]
name = "topmetal1_wide"
medium = "reduced"
traces = [
  { layer = "TopMetal1", left = 0.0, width = 15.0 },
  { layer = "TopMetal1", left = 16.5, width = 1.5 },
]

[[section]]
name = "topmetal2_single"
medium = "reduced"
traces = [
  { layer = "TopMetal2", left = 0.0, width = 2.0 },
]

[[section]]
name = "topmetal2_three"
medium = "reduced"
traces = [
  { layer = "TopMetal2", left = 0.0, width = 2.0 },
  { layer = "TopMetal2", left = 4.0, width = 2.0 },
  { layer = "TopMetal2", left = 8.0, width = 2.0 },
]

[[section]]
name = "topmetal2_wide"
medium = "reduced"
traces = [
  { layer = "TopMetal2", left = 0.0, width = 20.0 },
  { layer = "TopMetal2", left = 22.0, width = 2.0 },
]
