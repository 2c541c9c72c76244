# Sizes of the comparator with the weak_feedback fault, read by the weak_feedback tests
# These are the sizes of design/comparator.toml with only load_cross's width and fingers changed, as the
# fault's patch draws them, and the comment on the loads says what the fault's patch says of them.

kit = "sky130"

# Input pair in weak inversion, 32 um2 of gate per device for 5.0 mV um / sqrt(32) = 0.88 mV.
# W/L = 8 at 2.5 uA a side gives gm/Id = 21.7 per volt at tt, 0.78 of q / (n k T), and at
# least 0.73 of it at every corner and crossing.
[input_pair]
device = "nfet_01v8"
width = 4.0
length = 2.0
fingers = 4
pattern = "cross"

# Tail of 4 units of the bias's reference, 1.25 uA each in the benches, 5 uA in all
[tail]
device = "nfet_01v8"
width = 2.0
length = 4.0
units = 4

# Diode load wide and short for headroom. The cross-coupled load is a deliberate test bug, drawn at the
# kit's least width of 0.42 um with two fingers a side, at the diode's length. Hysteresis needs alpha_eff,
# the cross device's current over the diode's at the same gate voltage, above 1. The drawn ratio is
# 0.84 / 32 = 0.026 and the kit's models give alpha_eff = 0.17 at tt, so the comparator has no hysteresis.
# The narrow fingers lie in another bin of the pfet model than the diode's 8 um fingers, and carry about
# 6.5 times the diode's current per um of width at the same gate voltage.
[load_diode]
device = "pfet_01v8"
width = 8.0
length = 2.0
fingers = 4
pattern = "abba"

[load_cross]
device = "pfet_01v8"
width = 0.42
length = 2.0
fingers = 2
pattern = "abba"

# Second stage at the loads' gate voltage and length, half the diode's width per side, so each
# side carries about 1 uA at balance
[second_pair]
device = "pfet_01v8"
width = 8.0
length = 2.0
fingers = 2
pattern = "abba"

[second_mirror]
device = "nfet_01v8"
width = 2.0
length = 2.0
ratio = 1

# Inverters near minimum size, 0.5 um long to limit the crowbar current while X slews
[inverter]
nfet_width = 0.42
nfet_length = 0.5
pfet_width = 0.84
pfet_length = 0.5
