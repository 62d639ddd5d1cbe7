# Layouts for the pin snapping, boxes in um as [left, bottom, right, top].
# Cells are 2.4 um wide with Metal2 tracks at 0.24 + k 0.48 um. The pin column
# is labelled P; the other boxes are Metal1 of other nets. track is the track
# the pin must reach, or "none".

[[case]]
name = "nearest_on_the_right"
pin = [0.60, 1.0, 0.81, 2.0]
track = 0.72

[[case]]
name = "nearest_on_the_left"
pin = [0.75, 1.0, 0.96, 2.0]
track = 0.72

[[case]]
name = "nearest_is_the_upper"
pin = [0.96, 1.0, 1.17, 2.0]
track = 1.20

[[case]]
name = "already_on_track"
pin = [0.615, 1.0, 0.825, 2.0]
track = 0.72

[[case]]
name = "nearest_blocked"
pin = [0.75, 1.0, 0.96, 2.0]
others = [[0.42, 0.5, 0.52, 2.5]]
track = 1.20

[[case]]
name = "both_blocked"
pin = [0.75, 1.0, 0.96, 2.0]
others = [[0.42, 0.5, 0.52, 2.5], [1.40, 0.5, 1.50, 2.5]]
track = "none"

[[case]]
name = "neighbour_at_space"
pin = [0.75, 1.0, 0.96, 2.0]
others = [[0.335, 0.5, 0.435, 2.5], [1.40, 0.5, 1.50, 2.5]]
track = 0.72

[[case]]
name = "neighbour_one_step_inside_space"
pin = [0.75, 1.0, 0.96, 2.0]
others = [[0.34, 0.5, 0.44, 2.5], [1.40, 0.5, 1.50, 2.5]]
track = "none"

[[case]]
name = "short_gap_along_the_pin"
pin = [0.75, 1.0, 0.96, 2.0]
others = [[0.42, 0.5, 0.52, 1.1], [0.42, 1.9, 0.52, 2.5], [1.40, 0.5, 1.50, 2.5]]
track = 0.72
