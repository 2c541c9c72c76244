# Sizes file with a key that the strings do not take
kit = "sky130"

[strings]
segments = 10
step_deg = 9.0
unit_resistance = 5500.0
width = 1.41
length = 7.4
