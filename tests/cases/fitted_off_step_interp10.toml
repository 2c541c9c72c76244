# Sizes file whose fitted lengths put segment 2 of string C off the generator's 10 nm step
kit = "sky130"

[strings]
segments = 10
step_deg = 9.0
unit_resistance = 5500.0
width = 1.41

[strings.fitted]
S = [19.41, 15.15, 12.71, 11.35, 10.73, 10.73, 11.35, 12.71, 15.15, 19.41]
C = [19.41, 15.155, 12.71, 11.35, 10.73, 10.73, 11.35, 12.71, 15.15, 19.41]
