# parameter sets that the generators must refuse before writing a file, each with the
# start of the message, which names the parameter

[[row]]
device = "pfet_01v8_lvt"
w = 1.0
l = 0.345
fingers = 2
refused = "l = 0.345 um is under the 0.35 um of pfet_01v8_lvt"

[[row]]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.145
fingers = 2
refused = "l = 0.145 um is under the 0.15 um of nfet_01v8_lvt"

[[row]]
device = "nfet_01v8_lvt"
w = 1.0
l = 8.005
fingers = 2
refused = "l = 8.005 um is over the 8.0 um of nfet_01v8_lvt"

[[row]]
device = "pfet_01v8_lvt"
w = 1.0
l = 100.005
fingers = 2
refused = "l = 100.005 um is over the 100.0 um of pfet_01v8_lvt"

[[row]]
device = "nfet_01v8_lvt"
w = 0.415
l = 0.15
fingers = 2
refused = "w = 0.415 um is under the 0.42 um of nfet_01v8_lvt"

[[row]]
device = "pfet_01v8_lvt"
w = 100.005
l = 1.0
fingers = 2
refused = "w = 100.005 um is over the 100.0 um of pfet_01v8_lvt"

[[row]]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.1525
fingers = 2
refused = "l = 0.1525 um is off the 0.005 um grid"

[[row]]
device = "pfet_01v8_lvt"
w = 0.4225
l = 0.35
fingers = 2
refused = "w = 0.4225 um is off the 0.005 um grid"

[[row]]
device = "nokit_pfet"
w = 1.0
l = 1.0
fingers = 2
refused = "device = 'nokit_pfet'"

[[row]]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.15
fingers = 0
refused = "fingers = 0: at least one finger"

[[row]]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.15
fingers = 2
dummies = -1
refused = "dummies = -1: not negative"

[[row]]
device = "pfet_01v8_lvt"
w = 0.855
l = 0.895
fingers = 1
dummies = 1.0
refused = "dummies = 1.0 is not a whole number"

[[row]]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.15
fingers = 2.0
refused = "fingers = 2.0 is not a whole number"

[[row]]
device = "nfet_01v8_lvt"
w = "1.0"
l = 0.15
fingers = 2
refused = "w = '1.0' is not a number"

[[array]]
device = "nfet_01v8_lvt"
w = 1.0
l = 1.0
units = 2
segments = 2
refused = "device = nfet_01v8_lvt: the array is drawn for pfets in an ntap ring"

[[array]]
device = "pfet_01v8_lvt"
w = 1.0
l = 0.345
units = 2
segments = 2
refused = "l = 0.345 um is under the 0.35 um of pfet_01v8_lvt"

[[array]]
device = "pfet_01v8_lvt"
w = 1.0
l = 1.0
units = 1
segments = 2
refused = "units = 1: an array needs two units or more"

[[array]]
device = "pfet_01v8_lvt"
w = 1.0
l = 1.0
units = 2
segments = 3
refused = "segments = 3: the mirror pattern places an even number"

[[array]]
device = "pfet_01v8_lvt"
w = 1.0
l = 1.0
units = 2
segments = 2.5
refused = "segments = 2.5 is not a whole number"
