# Sizes of the comparator with the weak_feedback fault, read by the weak_feedback tests
# These are the sizes of design/comparator.toml with only load_cross's width changed, as the fault's patch
# draws them, and the comment on the cross load says what the fault's patch says of it.

kit = "sky130"

[input_pair]
device = "nfet_01v8"
width = 6.0
length = 2.75
fingers = 2
pattern = "abba"

[tail]
device = "nfet_01v8"
width = 2.0
length = 1.0
units = 3

[load_diode]
device = "pfet_01v8"
width = 7.78
length = 2.4
fingers = 2
pattern = "abba"

# The cross-coupled load is a deliberate test bug, drawn at the kit's least width of 0.42 um with two fingers
# a side, at the diode's length. Hysteresis needs alpha_eff, the cross device's current over the diode's at the
# same gate voltage, above 1, and these narrow fingers give far less.
[load_cross]
device = "pfet_01v8"
width = 0.42
length = 2.4
fingers = 2
pattern = "abba"

[second_pair]
device = "pfet_01v8"
width = 4.0
length = 2.4
fingers = 2
pattern = "abba"

[second_mirror]
device = "nfet_01v8"
width = 1.0
length = 1.5
ratio = 1

[inverter]
nfet_width = 0.42
nfet_length = 0.5
pfet_width = 0.84
pfet_length = 0.5
