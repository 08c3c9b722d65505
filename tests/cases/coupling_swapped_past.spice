* a to d equals b to e, but b to d is 1.6 fF above a to e
.subckt swapped_past a b d e
Cw0 a d 3.0e-15
Cw1 b e 3.0e-15
Cw2 a e 1.0e-15
Cw3 b d 2.6e-15
.ends
