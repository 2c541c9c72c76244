# Sizes file whose shortest device falls below the kit's minimum length
kit = "sky130"

[strings]
segments = 10
step_deg = 9.0
unit_resistance = 600.0
width = 1.41
