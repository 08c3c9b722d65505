* a to d equals b to e, and a to e equals b to d
.subckt swapped a b d e
Cw0 a d 3.0e-15
Cw1 b e 3.0e-15
Cw2 a e 1.0e-15
Cw3 b d 1.0e-15
.ends
