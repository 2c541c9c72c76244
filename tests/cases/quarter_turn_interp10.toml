# Sizes file whose segments and step do not make a quarter turn
kit = "sky130"

[strings]
segments = 5
step_deg = 9.0
unit_resistance = 5500.0
width = 1.41
