* a couples 1.51 fF more to x than b
.subckt past_a a b x
Cw0 a x 2.0e-15
Cw1 b x 0.49e-15
.ends
