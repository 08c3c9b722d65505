* a and b differ by 4.9 fF to x, just inside 10% of the larger 50 fF
.subckt share_inside a b x
Cw0 a x 50.0e-15
Cw1 b x 45.1e-15
.ends
