* a to x in farads, b to x in two parts with scale suffixes
.subckt suffix a b x
Cw0 a x 1.5e-15
Cw1 b x 1f
Cw2 b x 0.0005p
Rsubstrate x 0 1m
.ends
