# Sizes file whose fitted lengths put segment 1 of string S past the greatest length that Magic draws
kit = "sky130"

[strings]
segments = 10
step_deg = 9.0
unit_resistance = 5500.0
width = 1.41

[strings.fitted]
S = [200000.01, 15.15, 12.71, 11.35, 10.73, 10.73, 11.35, 12.71, 15.15, 19.41]
C = [19.41, 15.15, 12.71, 11.35, 10.73, 10.73, 11.35, 12.71, 15.15, 19.41]
