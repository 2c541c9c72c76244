# Sizes file naming a kit that this library does not draw for
kit = "nokit"

[strings]
segments = 10
step_deg = 9.0
unit_resistance = 8000.0
width = 0.69
