* a leads to x by 2.0 fF and b leads to y by 1.6 fF
.subckt two_misses_first a b x y
Cw0 a x 3.0e-15
Cw1 b x 1.0e-15
Cw2 a y 2.4e-15
Cw3 b y 4.0e-15
.ends
