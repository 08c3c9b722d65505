* a and b differ by 1.49 fF to x
.subckt inside a b x
Cw0 a x 2.0e-15
Cw1 b x 0.51e-15
Cw2 a b 5.0e-15
.ends
