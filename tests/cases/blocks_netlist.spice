* stand-in for the cell netlist: a divider of 1 kohm over 3 kohm
.subckt divider top tap bottom
r1 top tap 1k
r2 tap bottom 3k
.ends divider
