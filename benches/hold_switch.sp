hold_switch on-resistance, and pedestal on the hold capacitor with and without dummies at 11 input levels

.param rhold=100k
.param chold=4p
.param edge=2n
.param opening=10n

Vsupply vdd 0 {vdd}

* on-resistance: the closed switch passes 1 mV from in to out at every level
Von_static on_static 0 {vdd}
Voff_static off_static 0 0
Vlevel level 0 1.5
Vdrop drop level -1m
Xron level drop on_static off_static vdd 0 hold_switch
Bresistance resistance_kohm 0 V=1u/i(Vdrop)

* pedestal: both phases and the dummies switch at the same instant
Von on 0 PWL(0 {vdd} {opening} {vdd} {opening + edge} 0)
Voff off 0 PWL(0 0 {opening} 0 {opening + edge} {vdd})

* levels from 0.5 V to 2.5 V in steps of 0.2 V, each through its own switch
Vsource0 source0 0 0.5
Rhold0 source0 in0 {rhold}
Xhold0 in0 hold0 on off vdd 0 hold_switch
Chold0 hold0 0 {chold}
Rbare0 source0 bare_in0 {rhold}
Xbare0 bare_in0 bare_hold0 on off vdd 0 hold_switch_bare
Cbare0 bare_hold0 0 {chold}

Vsource1 source1 0 0.7
Rhold1 source1 in1 {rhold}
Xhold1 in1 hold1 on off vdd 0 hold_switch
Chold1 hold1 0 {chold}
Rbare1 source1 bare_in1 {rhold}
Xbare1 bare_in1 bare_hold1 on off vdd 0 hold_switch_bare
Cbare1 bare_hold1 0 {chold}

Vsource2 source2 0 0.9
Rhold2 source2 in2 {rhold}
Xhold2 in2 hold2 on off vdd 0 hold_switch
Chold2 hold2 0 {chold}
Rbare2 source2 bare_in2 {rhold}
Xbare2 bare_in2 bare_hold2 on off vdd 0 hold_switch_bare
Cbare2 bare_hold2 0 {chold}

Vsource3 source3 0 1.1
Rhold3 source3 in3 {rhold}
Xhold3 in3 hold3 on off vdd 0 hold_switch
Chold3 hold3 0 {chold}
Rbare3 source3 bare_in3 {rhold}
Xbare3 bare_in3 bare_hold3 on off vdd 0 hold_switch_bare
Cbare3 bare_hold3 0 {chold}

Vsource4 source4 0 1.3
Rhold4 source4 in4 {rhold}
Xhold4 in4 hold4 on off vdd 0 hold_switch
Chold4 hold4 0 {chold}
Rbare4 source4 bare_in4 {rhold}
Xbare4 bare_in4 bare_hold4 on off vdd 0 hold_switch_bare
Cbare4 bare_hold4 0 {chold}

Vsource5 source5 0 1.5
Rhold5 source5 in5 {rhold}
Xhold5 in5 hold5 on off vdd 0 hold_switch
Chold5 hold5 0 {chold}
Rbare5 source5 bare_in5 {rhold}
Xbare5 bare_in5 bare_hold5 on off vdd 0 hold_switch_bare
Cbare5 bare_hold5 0 {chold}

Vsource6 source6 0 1.7
Rhold6 source6 in6 {rhold}
Xhold6 in6 hold6 on off vdd 0 hold_switch
Chold6 hold6 0 {chold}
Rbare6 source6 bare_in6 {rhold}
Xbare6 bare_in6 bare_hold6 on off vdd 0 hold_switch_bare
Cbare6 bare_hold6 0 {chold}

Vsource7 source7 0 1.9
Rhold7 source7 in7 {rhold}
Xhold7 in7 hold7 on off vdd 0 hold_switch
Chold7 hold7 0 {chold}
Rbare7 source7 bare_in7 {rhold}
Xbare7 bare_in7 bare_hold7 on off vdd 0 hold_switch_bare
Cbare7 bare_hold7 0 {chold}

Vsource8 source8 0 2.1
Rhold8 source8 in8 {rhold}
Xhold8 in8 hold8 on off vdd 0 hold_switch
Chold8 hold8 0 {chold}
Rbare8 source8 bare_in8 {rhold}
Xbare8 bare_in8 bare_hold8 on off vdd 0 hold_switch_bare
Cbare8 bare_hold8 0 {chold}

Vsource9 source9 0 2.3
Rhold9 source9 in9 {rhold}
Xhold9 in9 hold9 on off vdd 0 hold_switch
Chold9 hold9 0 {chold}
Rbare9 source9 bare_in9 {rhold}
Xbare9 bare_in9 bare_hold9 on off vdd 0 hold_switch_bare
Cbare9 bare_hold9 0 {chold}

Vsource10 source10 0 2.5
Rhold10 source10 in10 {rhold}
Xhold10 in10 hold10 on off vdd 0 hold_switch
Chold10 hold10 0 {chold}
Rbare10 source10 bare_in10 {rhold}
Xbare10 bare_in10 bare_hold10 on off vdd 0 hold_switch_bare
Cbare10 bare_hold10 0 {chold}

* a second switch at the dark level, for the mismatch between the two samples
Rhold_twin source0 in_twin {rhold}
Xtwin in_twin hold_twin on off vdd 0 hold_switch
Chold_twin hold_twin 0 {chold}

* the pedestal is measured in microvolts, so tolerances are tight
.options reltol=1e-5 vntol=1e-9 abstol=1e-13 chgtol=1e-17 method=gear

* ngspice runs one analysis of a deck in batch mode, so both run from here
.control
dc Vlevel 0.5 2.5 0.01
let ron_kohm = vecmax(v(resistance_kohm))
echo "ron_kohm = $&ron_kohm"

* the hold node starts at its operating point, and the run ends long after the edge
tran 0.01n 150n 0 0.02n
let last = length(time) - 1
let pedestals = vector(11)
let pedestals[0] = (v(hold0)[last] - v(hold0)[0]) * 1000
let pedestals[1] = (v(hold1)[last] - v(hold1)[0]) * 1000
let pedestals[2] = (v(hold2)[last] - v(hold2)[0]) * 1000
let pedestals[3] = (v(hold3)[last] - v(hold3)[0]) * 1000
let pedestals[4] = (v(hold4)[last] - v(hold4)[0]) * 1000
let pedestals[5] = (v(hold5)[last] - v(hold5)[0]) * 1000
let pedestals[6] = (v(hold6)[last] - v(hold6)[0]) * 1000
let pedestals[7] = (v(hold7)[last] - v(hold7)[0]) * 1000
let pedestals[8] = (v(hold8)[last] - v(hold8)[0]) * 1000
let pedestals[9] = (v(hold9)[last] - v(hold9)[0]) * 1000
let pedestals[10] = (v(hold10)[last] - v(hold10)[0]) * 1000
let bare = vector(11)
let bare[0] = (v(bare_hold0)[last] - v(bare_hold0)[0]) * 1000
let bare[1] = (v(bare_hold1)[last] - v(bare_hold1)[0]) * 1000
let bare[2] = (v(bare_hold2)[last] - v(bare_hold2)[0]) * 1000
let bare[3] = (v(bare_hold3)[last] - v(bare_hold3)[0]) * 1000
let bare[4] = (v(bare_hold4)[last] - v(bare_hold4)[0]) * 1000
let bare[5] = (v(bare_hold5)[last] - v(bare_hold5)[0]) * 1000
let bare[6] = (v(bare_hold6)[last] - v(bare_hold6)[0]) * 1000
let bare[7] = (v(bare_hold7)[last] - v(bare_hold7)[0]) * 1000
let bare[8] = (v(bare_hold8)[last] - v(bare_hold8)[0]) * 1000
let bare[9] = (v(bare_hold9)[last] - v(bare_hold9)[0]) * 1000
let bare[10] = (v(bare_hold10)[last] - v(bare_hold10)[0]) * 1000
let twin = (v(hold_twin)[last] - v(hold_twin)[0]) * 1000
let levels = 0.5 + 0.2 * vector(11)
let low = pedestals[0]
let middle = pedestals[5]
let high = pedestals[10]
let bare_low = bare[0]
let bare_middle = bare[5]
let bare_high = bare[10]
echo "pedestal_low_mv = $&low"
echo "pedestal_mid_mv = $&middle"
echo "pedestal_high_mv = $&high"
echo "pedestal_bare_low_mv = $&bare_low"
echo "pedestal_bare_mid_mv = $&bare_middle"
echo "pedestal_bare_high_mv = $&bare_high"

* the level of largest magnitude, with its sign
let highest = vecmax(pedestals)
let lowest = vecmin(pedestals)
let worst = highest
if abs(lowest) > abs(highest)
  let worst = lowest
end
let bare_highest = vecmax(bare)
let bare_lowest = vecmin(bare)
let bare_worst = bare_highest
if abs(bare_lowest) > abs(bare_highest)
  let bare_worst = bare_lowest
end
echo "pedestal_mv = $&worst"
echo "pedestal_bare_mv = $&bare_worst"

* the deviation of largest magnitude from the least-squares line, with its sign
let spread = levels - mean(levels)
let slope = mean(spread * (pedestals - mean(pedestals))) / mean(spread * spread)
let residual = pedestals - mean(pedestals) - slope * spread
let bend = vecmax(residual)
if abs(vecmin(residual)) > abs(bend)
  let bend = vecmin(residual)
end
let bare_slope = mean(spread * (bare - mean(bare))) / mean(spread * spread)
let bare_residual = bare - mean(bare) - bare_slope * spread
let bare_bend = vecmax(bare_residual)
if abs(vecmin(bare_residual)) > abs(bare_bend)
  let bare_bend = vecmin(bare_residual)
end
echo "pedestal_bend_mv = $&bend"
echo "pedestal_bare_bend_mv = $&bare_bend"
let mismatch = low - twin
echo "pedestal_mismatch_mv = $&mismatch"
.endc
.end
