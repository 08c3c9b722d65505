input_pair offset of mismatch sample 1 from the drain-current difference over gm

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.temp 27
.include ../../build/xschem/input_pair.spice

Vsupply vdd 0 3.0
Itail vdd source 60u
Xpair gate_a gate_b drain_a drain_b source vdd input_pair

* gate_b stays at VREF and gate_a alone moves, unlike the bench's split drive
Vgate_a gate_a 0 0.5
Vgate_b gate_b 0 0.5
Vdrain_a drain_a 0 0.4
Vdrain_b drain_b 0 0.4

.control
set num_threads=1
dc vgate_a 0.49995 0.50005 0.00005
let difference = i(vdrain_a) - i(vdrain_b)
let slope_us = 1e6 * (difference[2] - difference[0]) / 1e-4
let estimate_mv = -1e3 * difference[1] / (slope_us * 1e-6)
let current_a_ua = 1e6 * i(vdrain_a)[1]
let current_b_ua = 1e6 * i(vdrain_b)[1]
print current_a_ua current_b_ua slope_us estimate_mv
quit 0
.endc
.end
