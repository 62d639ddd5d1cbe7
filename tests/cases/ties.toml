# Layouts for the tie-distance check, boxes in um as [left, bottom, right, top].
# The limit is 10 um; each case says whether the cell must pass.

[[case]]
name = "nfet_at_limit"
limit = 10.0
passes = true
ptie = [[0.0, 0.0, 1.0, 0.5]]
ndiff = [[5.0, 0.0, 11.0, 0.5]]

[[case]]
name = "nfet_one_step_past"
limit = 10.0
passes = false
ptie = [[0.0, 0.0, 1.0, 0.5]]
ndiff = [[5.0, 0.0, 11.005, 0.5]]

[[case]]
name = "pfet_at_limit"
limit = 10.0
passes = true
ntie = [[0.0, 3.0, 1.0, 3.5]]
pdiff = [[1.0, 1.5, 4.0, 2.0]]
nwell = [[-1.0, -1.0, 5.0, 4.5]]

[[case]]
name = "pfet_one_step_past_below"
limit = 10.0
passes = false
ntie = [[0.0, 11.0, 1.0, 11.5]]
pdiff = [[0.0, 0.0, 1.0, 0.995]]
nwell = [[-1.0, -1.0, 2.0, 12.5]]

[[case]]
name = "near_tie_first"
limit = 10.0
passes = true
ptie = [[0.0, 0.0, 1.0, 0.5], [40.0, 0.0, 41.0, 0.5]]
ndiff = [[5.0, 0.0, 11.0, 0.5]]

[[case]]
name = "near_tie_last"
limit = 10.0
passes = true
ptie = [[40.0, 0.0, 41.0, 0.5], [0.0, 0.0, 1.0, 0.5]]
ndiff = [[5.0, 0.0, 11.0, 0.5]]

[[case]]
name = "far_diffusion_last"
limit = 10.0
passes = false
far = [11.2, 0.0]
ptie = [[0.0, 0.0, 1.0, 0.5]]
ndiff = [[2.0, 0.0, 8.0, 0.5], [9.0, 0.0, 11.2, 0.5]]

[[case]]
name = "far_diffusion_first"
limit = 10.0
passes = false
far = [11.2, 0.0]
ptie = [[0.0, 0.0, 1.0, 0.5]]
ndiff = [[9.0, 0.0, 11.2, 0.5], [2.0, 0.0, 8.0, 0.5]]

[[case]]
name = "diagonal_inside"
limit = 10.0
passes = true
ptie = [[0.0, 0.0, 1.0, 1.0]]
ndiff = [[7.0, 7.0, 8.0, 8.0]]

[[case]]
name = "diagonal_outside"
limit = 10.0
passes = false
ptie = [[0.0, 0.0, 1.0, 1.0]]
ndiff = [[7.0, 7.0, 8.2, 8.2]]

[[case]]
name = "no_tie"
limit = 10.0
passes = false
ndiff = [[0.0, 0.0, 1.0, 0.5]]
