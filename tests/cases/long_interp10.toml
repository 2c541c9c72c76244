# Sizes file whose devices are longer than Magic draws
kit = "sky130"

[strings]
segments = 10
step_deg = 9.0
unit_resistance = 1e12
width = 1.41
