hold_switch on-resistance, and pedestal on the hold capacitor with and without dummies

.param level_low=0.5
.param level_mid=1.5
.param level_high=2.5
.param rhold=100k
.param chold=4p
.param edge=2n
.param opening=10n

Vsupply vdd 0 {vdd}

* on-resistance: the closed switch passes 1 mV from in to out at every level
Von_static on_static 0 {vdd}
Voff_static off_static 0 0
Vlevel level 0 {level_mid}
Vdrop drop level -1m
Xron level drop on_static off_static vdd 0 hold_switch
Bresistance resistance_kohm 0 V=1u/i(Vdrop)

* pedestal: both phases and the dummies switch at the same instant
Von on 0 PWL(0 {vdd} {opening} {vdd} {opening + edge} 0)
Voff off 0 PWL(0 0 {opening} 0 {opening + edge} {vdd})

Vsource_low source_low 0 {level_low}
Rhold_low source_low in_low {rhold}
Xlow in_low hold_low on off vdd 0 hold_switch
Chold_low hold_low 0 {chold}

Vsource_mid source_mid 0 {level_mid}
Rhold_mid source_mid in_mid {rhold}
Xmid in_mid hold_mid on off vdd 0 hold_switch
Chold_mid hold_mid 0 {chold}

Vsource_high source_high 0 {level_high}
Rhold_high source_high in_high {rhold}
Xhigh in_high hold_high on off vdd 0 hold_switch
Chold_high hold_high 0 {chold}

* a second switch at the dark level, for the mismatch between the two samples
Rhold_twin source_low in_twin {rhold}
Xtwin in_twin hold_twin on off vdd 0 hold_switch
Chold_twin hold_twin 0 {chold}

Rbare_low source_low bare_in_low {rhold}
Xbare_low bare_in_low bare_hold_low on off vdd 0 hold_switch_bare
Cbare_low bare_hold_low 0 {chold}

Rbare_mid source_mid bare_in_mid {rhold}
Xbare_mid bare_in_mid bare_hold_mid on off vdd 0 hold_switch_bare
Cbare_mid bare_hold_mid 0 {chold}

Rbare_high source_high bare_in_high {rhold}
Xbare_high bare_in_high bare_hold_high on off vdd 0 hold_switch_bare
Cbare_high bare_hold_high 0 {chold}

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
let low = (v(hold_low)[last] - v(hold_low)[0]) * 1000
let mid = (v(hold_mid)[last] - v(hold_mid)[0]) * 1000
let high = (v(hold_high)[last] - v(hold_high)[0]) * 1000
let bare_low = (v(bare_hold_low)[last] - v(bare_hold_low)[0]) * 1000
let bare_mid = (v(bare_hold_mid)[last] - v(bare_hold_mid)[0]) * 1000
let bare_high = (v(bare_hold_high)[last] - v(bare_hold_high)[0]) * 1000
let twin = (v(hold_twin)[last] - v(hold_twin)[0]) * 1000
echo "pedestal_low_mv = $&low"
echo "pedestal_mid_mv = $&mid"
echo "pedestal_high_mv = $&high"
echo "pedestal_bare_low_mv = $&bare_low"
echo "pedestal_bare_mid_mv = $&bare_mid"
echo "pedestal_bare_high_mv = $&bare_high"

* the level of largest magnitude, with its sign
let worst = low
if abs(mid) > abs(worst)
  let worst = mid
end
if abs(high) > abs(worst)
  let worst = high
end
let bare_worst = bare_low
if abs(bare_mid) > abs(bare_worst)
  let bare_worst = bare_mid
end
if abs(bare_high) > abs(bare_worst)
  let bare_worst = bare_high
end
echo "pedestal_mv = $&worst"
echo "pedestal_bare_mv = $&bare_worst"

* the middle level against the straight line through both ends
let bend = mid - (low + high) / 2
let bare_bend = bare_mid - (bare_low + bare_high) / 2
echo "pedestal_bend_mv = $&bend"
echo "pedestal_bare_bend_mv = $&bare_bend"
let mismatch = low - twin
echo "pedestal_mismatch_mv = $&mismatch"
.endc
.end
