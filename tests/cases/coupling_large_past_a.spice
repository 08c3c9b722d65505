* a couples 5.1 fF more to x than b, a tenth of 50 fF and more
.subckt large_past_a a b x
Cw0 a x 50.0e-15
Cw1 b x 44.9e-15
.ends
