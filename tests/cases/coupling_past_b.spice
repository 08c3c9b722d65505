* b couples 1.51 fF more to x than a
.subckt past_b a b x
Cw0 a x 0.49e-15
Cw1 b x 2.0e-15
.ends
