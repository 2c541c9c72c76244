# Sizes of a bias with a wide core and mirror, taller than the weak_feedback fault's comparator
kit = "sky130"

[core]
device = "nfet_01v8"
width = 20.0
length = 0.5
diode = 1
ratio = 4

[resistor]
width = 0.69
resistance = 40200.0

[mirror]
device = "pfet_01v8"
width = 20.0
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
length = 2.0
devices = 2
