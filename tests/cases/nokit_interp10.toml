# Sizes file naming a kit that this library does not draw for
kit = "nokit"

[strings]
segments = 10
step_deg = 9.0
unit_resistance = 5500.0
width = 1.41
