* Not a model file: the resistor subcircuit and its parameters are missing
.param sw_sky130_fd_pr__res_high_po_rs = three hundred
.subckt something_else a b
.ends
