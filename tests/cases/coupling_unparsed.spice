* an inductor, which an extraction does not write
.subckt unparsed a b x
Cw0 a x 1.0e-15
Lw0 b x 1e-9
.ends
