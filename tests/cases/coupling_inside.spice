* a and b differ by 0.49 fF to x, just inside the 0.5 fF tolerance
.subckt inside a b x
Cw0 a x 1.0e-15
Cw1 b x 0.51e-15
Cw2 a b 5.0e-15
.ends
