# Sizes of the design's comparator with a tail unit of 2 um by 1 um, for the bias's short reference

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
length = 1.0
units = 4

# Loads wide and short for headroom. Hysteresis is 2 n kT/q ln(alpha_eff), where alpha_eff is the
# cross device's current over the diode's at the same gate voltage. Both widths lie in the pfet model's
# bin for widths of 7 um and more, and the kit's models give 1.33 at tt for the drawn 11.0 / 8.0 = 1.375.
# With n kT/q = 46 mV at the pair's operating point that is 26 mV, and 23.0 mV in the schematic sweep
# at tt. The hysteresis spreads by 1.62 from ff_cold to ss_hot. Each side has 64 um2 of diode and
# 88 um2 of cross gate, so the loads' mismatch gives the hysteresis a sigma of 1.2 mV over 40 samples
# of the schematic sweep at ss_hot and ff_cold.
[load_diode]
device = "pfet_01v8"
width = 8.0
length = 2.0
fingers = 4
pattern = "abba"

[load_cross]
device = "pfet_01v8"
width = 11.0
length = 2.0
fingers = 4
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
