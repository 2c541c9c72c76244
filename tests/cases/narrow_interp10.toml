# Sizes file with the strings drawn at the kit's narrow fixed width, 0.69 um, and 8 kohm
kit = "sky130"

[strings]
segments = 10
step_deg = 9.0
unit_resistance = 8000.0
width = 0.69
