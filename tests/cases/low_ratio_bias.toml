# Sizes file with a ratio just below the least that the loop needs
kit = "sky130"

[core]
device = "nfet_01v8"
width = 16.0
length = 1.0
diode = 2
ratio = 1

[resistor]
width = 0.69
resistance = 54400.0

[mirror]
device = "pfet_01v8"
width = 8.0
length = 2.0
reference = 2

[reference]
device = "nfet_01v8"
width = 2.0
length = 4.0
units = 2

[startup]
device = "pfet_01v8"
width = 0.42
length = 8.0
devices = 2
