# Sizes file with a count that is not a whole number
kit = "sky130"

[strings]
segments = 10.5
step_deg = 9.0
unit_resistance = 5500.0
width = 1.41
