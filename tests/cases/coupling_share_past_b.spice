* b couples 5.1 fF more to x than a, just past 10% of the larger 50 fF
.subckt share_past_b a b x
Cw0 a x 44.9e-15
Cw1 b x 50.0e-15
.ends
