# Sizes file whose fitted lengths put segment 4 of string S below the kit's minimum length
kit = "sky130"

[strings]
segments = 10
step_deg = 9.0
unit_resistance = 8000.0
width = 0.69

[strings.fitted]
S = [13.55, 10.52, 8.78, 0.49, 7.38, 7.38, 7.81, 8.78, 10.52, 13.55]
C = [13.55, 10.52, 8.78, 7.81, 7.38, 7.38, 7.81, 8.78, 10.52, 13.55]
