* a leads to x by 2.0 fF, and both couple alike to y
.subckt apart a b x y
Cw0 a x 3.0e-15
Cw1 b x 1.0e-15
Cw2 a y 1.0e-15
Cw3 b y 1.0e-15
.ends
