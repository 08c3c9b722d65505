column::tgate switch_dummies {n_fingers 4 p_fingers 4}
set top switch_dummies
