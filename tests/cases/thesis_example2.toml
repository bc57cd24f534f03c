# the thesis on interconnect capacitance, Appendix B, Example 2: four traces in two layers of
# media, eps_r 4.0 below 1.07 um and 7.5 above; widths at the base, wall angles in degrees

[[section]]
name = "thesis_example2"
medium = [{ top = 1.07, er = 4.0 }, { er = 7.5 }]
traces = [
  { layer = "trace1", left = 2.0, width = 1.5, bottom = 0.38, thickness = 0.44, wall_angle = 70.0 },
  { layer = "trace2", left = 4.5, width = 1.5, bottom = 0.38, thickness = 0.44, wall_angle = 70.0 },
  { layer = "trace3", left = 0.0, width = 2.2, bottom = 2.37, thickness = 1.7, wall_angle = 75.0 },
  { layer = "trace4", left = 3.2, width = 2.2, bottom = 2.37, thickness = 1.7, wall_angle = 75.0 },
]
