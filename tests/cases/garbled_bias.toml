# Sizes file cut off in the middle of a table
kit = "sky130"

[core
device = "nfet_01v8"
