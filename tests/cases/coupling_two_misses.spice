* a leads to x by 1.6 fF and b leads to y by 2.0 fF
.subckt two_misses a b x y
Cw0 a x 4.0e-15
Cw1 b x 2.4e-15
Cw2 a y 1.0e-15
Cw3 b y 3.0e-15
.ends
