column::tgate switch_bare {dummies 0}
set top switch_bare
