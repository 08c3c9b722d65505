column::tgate_reference hold_switch_bare 0
