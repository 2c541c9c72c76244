# Sizes of the bank's bias with its reference at the compact comparator's tail unit, 2.0 um by 1.0 um

kit = "sky130"

# Beta multiplier in weak inversion. The diode takes `diode` units and the degenerated side `ratio` times
# as many, so K = 8. Both share the island's p-well as their body, so the loop settles where the resistor
# carries n kT/q ln(K) / (1 + gmb/gm), 68 mV at tt, 27 C (tests/test_bias.py). The start-up's kill and
# injection devices are one unit each of the same row.
[core]
device = "nfet_01v8"
width = 16.0
length = 1.0
diode = 2
ratio = 8

# Four res_high_po_0p69 devices in series, 54.4 kohm in all, for 1.25 uA in each branch at tt
[resistor]
width = 0.69
resistance = 54400.0

# PMOS mirror: its diode on the degenerated side, one unit back into the nfet diode, and `reference`
# units into the tails' reference
[mirror]
device = "pfet_01v8"
width = 8.0
length = 2.0
reference = 2

# Reference of the twenty tails, diode units of the comparator's own tail unit, 1.25 uA each
[reference]
device = "nfet_01v8"
width = 2.0
length = 1.0
units = 2

# Start-up pull-up, long pfets in series with their gates on VSS. They hold the injection device on until
# the kill device, whose gate is VBN, pulls their node down.
[startup]
device = "pfet_01v8"
width = 0.42
length = 8.0
devices = 2
