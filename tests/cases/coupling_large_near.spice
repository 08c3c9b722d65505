* a and b differ by 4.9 fF to x, past the tolerance though within a tenth of the larger coupling
.subckt large_near a b x
Cw0 a x 50.0e-15
Cw1 b x 45.1e-15
.ends
