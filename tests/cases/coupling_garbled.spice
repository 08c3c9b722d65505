* a netlist cut off in the middle of a line
.subckt garbled a b x
Cw0 a x 1.0e-15
Cw1 b x
