column::tgate_reference hold_switch 1
