* a value with a suffix that is not a scale
.subckt bad_value a b x
Cw0 a x 1.0e-15
Cw1 b x 1.0e-15ff
.ends
