* a couples 0.51 fF more to x than b, just past the 0.5 fF tolerance
.subckt past_a a b x
Cw0 a x 1.0e-15
Cw1 b x 0.49e-15
.ends
