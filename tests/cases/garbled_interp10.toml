# Sizes file cut off in the middle of a table
kit = "sky130"

[strings
segments = 10
