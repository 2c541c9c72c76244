# Compact sizes of the comparator in the search's likely range, with the abba input pair and alpha as a ratio of widths

kit = "sky130"

[input_pair]
device = "nfet_01v8"
width = 8.0
length = 2.0
fingers = 2
pattern = "abba"

[tail]
device = "nfet_01v8"
width = 2.0
length = 1.0
units = 4

[load_diode]
device = "pfet_01v8"
width = 4.0
length = 1.0
fingers = 2
pattern = "abba"

[load_cross]
device = "pfet_01v8"
width = 5.3
length = 1.0
fingers = 2
pattern = "abba"

[second_pair]
device = "pfet_01v8"
width = 2.0
length = 1.0
fingers = 2
pattern = "abba"

[second_mirror]
device = "nfet_01v8"
width = 1.0
length = 2.0
ratio = 1

[inverter]
nfet_width = 0.42
nfet_length = 0.5
pfet_width = 0.84
pfet_length = 0.5
