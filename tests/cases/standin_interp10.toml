# Sizes of interp10 that the stand-in extraction of the strings cell was made for, 0.69 um wide at 8 kohm
kit = "sky130"

[strings]
segments = 10
step_deg = 9.0
unit_resistance = 8000.0
width = 0.69
