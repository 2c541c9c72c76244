# Sizes file with a width that none of Magic's res_high_po generators draws
kit = "sky130"

[strings]
segments = 10
step_deg = 9.0
unit_resistance = 5500.0
width = 1.0
