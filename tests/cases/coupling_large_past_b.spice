* b couples 5.1 fF more to x than a, a tenth of 50 fF and more
.subckt large_past_b a b x
Cw0 a x 44.9e-15
Cw1 b x 50.0e-15
.ends
