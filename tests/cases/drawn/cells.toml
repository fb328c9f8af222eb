# generator parameter sets drawn by make and judged by signoff run signoff/drawn_cells.toml;
# the list is fixed and holds the failing cases of the random-parameter review

# odd fingers without dummies, the last strip a drain
[[row]]
name = "drawn_row_p_1f"
device = "pfet_01v8_lvt"
w = 3.37
l = 7.04
fingers = 1
dummies = 0

[[row]]
name = "drawn_row_n_5f"
device = "nfet_01v8_lvt"
w = 2.01
l = 0.15
fingers = 5
dummies = 0

[[row]]
name = "drawn_row_n_3f"
device = "nfet_01v8_lvt"
w = 10.0
l = 0.15
fingers = 3
dummies = 0

# lengths on odd multiples of 5 nm
[[row]]
name = "drawn_row_p_l895"
device = "pfet_01v8_lvt"
w = 0.855
l = 0.895
fingers = 1
dummies = 0

[[row]]
name = "drawn_row_n_l1675"
device = "nfet_01v8_lvt"
w = 9.48
l = 1.675
fingers = 8
dummies = 1

[[row]]
name = "drawn_row_n_l155"
device = "nfet_01v8_lvt"
w = 0.42
l = 0.155
fingers = 2
dummies = 1

[[row]]
name = "drawn_row_p_l355"
device = "pfet_01v8_lvt"
w = 0.425
l = 0.355
fingers = 6
dummies = 2

# smallest legal sizes
[[row]]
name = "drawn_row_p_min"
device = "pfet_01v8_lvt"
w = 0.42
l = 0.35
fingers = 1
dummies = 0

[[row]]
name = "drawn_row_n_min"
device = "nfet_01v8_lvt"
w = 0.42
l = 0.15
fingers = 1
dummies = 0

# even fingers, the longest nfet
[[row]]
name = "drawn_row_n_l8"
device = "nfet_01v8_lvt"
w = 1.0
l = 8.0
fingers = 2
dummies = 1

# the standard-threshold pfet of the logic cells, at its shortest gate
[[row]]
name = "drawn_row_ps_min"
device = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 1
dummies = 0

[[row]]
name = "drawn_row_ps_4f"
device = "pfet_01v8"
w = 1.0
l = 0.15
fingers = 4
dummies = 1

# odd fingers with dummies: the dummies past the drain end sit on the drain
[[row]]
name = "drawn_row_n_3f_d1"
device = "nfet_01v8_lvt"
w = 1.0
l = 0.15
fingers = 3
dummies = 1

[[row]]
name = "drawn_row_p_5f_d2"
device = "pfet_01v8_lvt"
w = 1.505
l = 0.5
fingers = 5
dummies = 2

[[row]]
name = "drawn_row_ps_1f_d1"
device = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 1
dummies = 1

# arrays with widths and lengths on odd multiples of 5 nm
[[array]]
name = "drawn_array_p_w1005"
device = "pfet_01v8_lvt"
w = 1.005
l = 1.0
units = 2
segments = 2

[[array]]
name = "drawn_array_p_l1005"
device = "pfet_01v8_lvt"
w = 1.0
l = 1.005
units = 4
segments = 2

# arrays at the shortest pfet gate
[[array]]
name = "drawn_array_p_min"
device = "pfet_01v8_lvt"
w = 0.42
l = 0.35
units = 2
segments = 2

[[array]]
name = "drawn_array_p_l355"
device = "pfet_01v8_lvt"
w = 0.425
l = 0.355
units = 3
segments = 4

# standard-threshold pfet arrays with gates shorter than the poly head
[[array]]
name = "drawn_array_ps_l15"
device = "pfet_01v8"
w = 0.42
l = 0.15
units = 2
segments = 2

[[array]]
name = "drawn_array_ps_l295"
device = "pfet_01v8"
w = 6.865
l = 0.295
units = 3
segments = 2
