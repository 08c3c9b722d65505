* b couples 0.51 fF more to x than a, just past the 0.5 fF tolerance
.subckt past_b a b x
Cw0 a x 0.49e-15
Cw1 b x 1.0e-15
.ends
