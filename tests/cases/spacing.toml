# Layouts for the copy-spacing measurement. The top cell is "case", and the copies are
# the cells placed in it whose names begin with "case_copy".
# Each cell holds boxes in um as [left, bottom, right, top] in its own coordinates:
# ndiff is Activ alone, pdiff is Activ under pSD, psd is pSD alone.
# Each place is a cell at [x, y] in um, with rotation in degrees and mirror about the
# x axis before the rotation.
# A case gives the least distance, and the pair (indices into the top cell's places)
# and type where only one pair and type is nearest. A refused case gives its error.

# the rule less 5 nm between N+ of the first two copies
[[case]]
name = "just_inside_rule"
distance = 4.995
pair = [0, 1]
kind = "N+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
pdiff = [[0.5, 3.0, 1.5, 3.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [6.995, 0.0] },
         { cell = "case_copy", at = [14.0, 0.0] }]

# the generator's default placement, the rule plus 5 nm on both sides of the middle copy
[[case]]
name = "rule_plus_step"
distance = 5.005
kind = "N+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
pdiff = [[0.5, 3.0, 1.5, 3.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [7.005, 0.0] },
         { cell = "case_copy", at = [14.01, 0.0] }]

[[case]]
name = "first_pair_nearer"
distance = 5.0
pair = [0, 1]
kind = "N+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
pdiff = [[0.5, 3.0, 1.5, 3.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [7.0, 0.0] },
         { cell = "case_copy", at = [15.0, 0.0] }]

# places listed right to left, gaps of 6 um and then 5 um from the left
[[case]]
name = "last_pair_nearer"
distance = 5.0
pair = [0, 1]
kind = "N+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
pdiff = [[0.5, 3.0, 1.5, 3.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [15.0, 0.0] }, { cell = "case_copy", at = [8.0, 0.0] },
         { cell = "case_copy", at = [0.0, 0.0] }]

[[case]]
name = "nplus_nearer"
distance = 5.0
pair = [0, 1]
kind = "N+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 3.0, 0.76]]
pdiff = [[0.0, 3.0, 2.0, 3.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [8.0, 0.0] },
         { cell = "case_copy", at = [20.0, 0.0] }]

[[case]]
name = "pplus_nearer"
distance = 5.0
pair = [0, 1]
kind = "P+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
pdiff = [[0.0, 3.0, 3.0, 3.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [8.0, 0.0] },
         { cell = "case_copy", at = [20.0, 0.0] }]

# corner to corner, 3 um across and 4 um up
[[case]]
name = "diagonal_at_rule"
distance = 5.0
pair = [0, 1]
kind = "N+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 1.0, 1.0]]
pdiff = [[0.0, 10.0, 0.5, 11.0]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [4.0, 5.0] },
         { cell = "case_copy", at = [0.0, 40.0] }]

# corner to corner, 3.5 um across and 3.5 um up
[[case]]
name = "diagonal_inside_rule"
distance = 4.949747468305833
pair = [0, 1]
kind = "N+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 1.0, 1.0]]
pdiff = [[0.0, 10.0, 0.5, 11.0]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [4.5, 4.5] },
         { cell = "case_copy", at = [0.0, 40.0] }]

# P+ of the second copy 1 um from N+ of the first, their own N+ 7 um apart
[[case]]
name = "same_type_only"
distance = 7.0
pair = [0, 1]
kind = "N+"
[[case.cell]]
name = "case_copy0"
ndiff = [[0.0, 0.0, 1.0, 1.0]]
pdiff = [[0.0, 20.0, 1.0, 21.0]]
[[case.cell]]
name = "case_copy1"
pdiff = [[0.0, 0.0, 1.0, 1.0]]
ndiff = [[6.0, 0.0, 7.0, 1.0]]
[[case.cell]]
name = "case_copy2"
ndiff = [[0.0, 0.0, 1.0, 1.0]]
pdiff = [[0.0, 20.0, 1.0, 21.0]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy0", at = [0.0, 0.0] }, { cell = "case_copy1", at = [2.0, 0.0] },
         { cell = "case_copy2", at = [40.0, 0.0] }]

# pSD drawn in the top cell turns the upper diffusion of every copy into P+
[[case]]
name = "psd_from_top"
distance = 4.0
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76], [3.0, 3.0, 5.0, 3.76]]
[[case.cell]]
name = "case"
psd = [[-1.0, 2.5, 40.0, 5.0]]
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [6.0, 0.0] },
         { cell = "case_copy", at = [20.0, 0.0] }]

# a voter 0.5 um from the first copy
[[case]]
name = "voter_ignored"
distance = 5.0
pair = [0, 2]
kind = "N+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
pdiff = [[0.5, 3.0, 1.5, 3.76]]
[[case.cell]]
name = "hvmaj3_x1"
ndiff = [[0.0, 0.0, 1.0, 0.76]]
pdiff = [[0.0, 3.0, 1.0, 3.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "hvmaj3_x1", at = [2.5, 0.0] },
         { cell = "case_copy", at = [7.0, 0.0] }, { cell = "case_copy", at = [15.0, 0.0] }]

# the diffusion sits one level down, in a subcell of the copy
[[case]]
name = "nested_subtree"
distance = 5.0
pair = [0, 1]
kind = "N+"
[[case.cell]]
name = "flop"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
pdiff = [[0.5, 3.0, 1.5, 3.76]]
[[case.cell]]
name = "case_copy"
place = [{ cell = "flop", at = [1.0, 0.0] }]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [7.0, 0.0] },
         { cell = "case_copy", at = [15.0, 0.0] }]

# turned by 180 degrees, P+ of the second copy comes within 2 um of the first copy's P+
[[case]]
name = "rotated_180"
distance = 2.0
pair = [0, 1]
kind = "P+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, -0.25, 1.0, 0.25]]
pdiff = [[3.0, -0.25, 4.0, 0.25]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [10.0, 0.0], rotation = 180 },
         { cell = "case_copy", at = [0.0, 20.0] }]

# turned by 90 degrees, P+ corners 1.75 um across and 2.75 um up
[[case]]
name = "rotated_90"
distance = 3.2596012026013246
pair = [0, 1]
kind = "P+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, -0.25, 1.0, 0.25]]
pdiff = [[3.0, -0.25, 4.0, 0.25]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [6.0, 0.0], rotation = 90 },
         { cell = "case_copy", at = [0.0, 30.0] }]

# mirrored about the y axis, as the 180 degree case
[[case]]
name = "mirrored_y"
distance = 2.0
pair = [0, 1]
kind = "P+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, -0.25, 1.0, 0.25]]
pdiff = [[3.0, -0.25, 4.0, 0.25]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] },
         { cell = "case_copy", at = [10.0, 0.0], rotation = 180, mirror = true },
         { cell = "case_copy", at = [0.0, 20.0] }]

# mirrored about the x axis below the first copy, N+ faces N+ 2 um apart
[[case]]
name = "mirrored_x"
distance = 2.0
pair = [0, 1]
kind = "N+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 1.0, 1.0]]
pdiff = [[0.0, 4.0, 1.0, 5.0]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [0.0, -2.0], mirror = true },
         { cell = "case_copy", at = [20.0, 0.0] }]

# 30 um apart, past the first search distance
[[case]]
name = "far_apart"
distance = 30.0
kind = "N+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
pdiff = [[0.5, 3.0, 1.5, 3.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [32.0, 0.0] },
         { cell = "case_copy", at = [64.0, 0.0] }]

# N+ and P+ of the first two copies overlap by 0.5 um
[[case]]
name = "overlapping"
distance = 0.0
pair = [0, 1]
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
pdiff = [[0.5, 3.0, 1.5, 3.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [0.5, 0.0] },
         { cell = "case_copy", at = [20.0, 0.0] }]

# N+ of the first two copies abut, their P+ 1 um apart
[[case]]
name = "abutting"
distance = 0.0
pair = [0, 1]
kind = "N+"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
pdiff = [[0.5, 3.0, 1.5, 3.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [2.0, 0.0] },
         { cell = "case_copy", at = [20.0, 0.0] }]

[[case]]
name = "two_copies"
error = "2 copy instances .* exactly three"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
pdiff = [[0.5, 3.0, 1.5, 3.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [7.0, 0.0] }]

[[case]]
name = "four_copies"
error = "4 copy instances .* exactly three"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
pdiff = [[0.5, 3.0, 1.5, 3.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [7.0, 0.0] },
         { cell = "case_copy", at = [14.0, 0.0] }, { cell = "case_copy", at = [21.0, 0.0] }]

[[case]]
name = "copy_without_activ"
error = "copy case_copy2 at \\(14.000, 0.000\\) holds no Activ"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
pdiff = [[0.5, 3.0, 1.5, 3.76]]
[[case.cell]]
name = "case_copy2"
psd = [[0.0, 3.0, 2.0, 3.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [7.0, 0.0] },
         { cell = "case_copy2", at = [14.0, 0.0] }]

[[case]]
name = "no_psd"
error = "no pSD"
[[case.cell]]
name = "case_copy"
ndiff = [[0.0, 0.0, 2.0, 0.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [7.0, 0.0] },
         { cell = "case_copy", at = [14.0, 0.0] }]

[[case]]
name = "no_activ"
error = "no Activ"
[[case.cell]]
name = "case_copy"
psd = [[0.0, 0.0, 2.0, 0.76]]
[[case.cell]]
name = "case"
place = [{ cell = "case_copy", at = [0.0, 0.0] }, { cell = "case_copy", at = [7.0, 0.0] },
         { cell = "case_copy", at = [14.0, 0.0] }]
