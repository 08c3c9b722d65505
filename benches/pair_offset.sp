input_pair offset at VREF 0.5 V, folding nodes at 0.4 V

.param vdd=3.0
.param vref=0.5
.param vfold=0.4
.param itail=60u

Vsupply vdd 0 {vdd}
Itail vdd source {itail}
Xpair gate_a gate_b drain_a drain_b source vdd input_pair

* the swept source is in millivolts, so its node reads as the offset in mV
Vref common 0 {vref}
Vdiff diff_mv 0 0
Egate_a gate_a common diff_mv 0 0.5m
Egate_b gate_b common diff_mv 0 -0.5m

Vdrain_a drain_a 0 {vfold}
Vdrain_b drain_b 0 {vfold}

.dc Vdiff -30 30 0.05
.meas dc offset_mv find v(diff_mv) when i(Vdrain_a)=i(Vdrain_b)
.end
