# Sizes file with a key that the strings do not take
kit = "sky130"

[strings]
segments = 10
step_deg = 9.0
unit_resistance = 8000.0
width = 0.69
length = 7.4
