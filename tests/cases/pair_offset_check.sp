input_pair offset of one mismatch sample against the drain-current difference over gm

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.temp 27
.include ../../build/xschem/input_pair.spice

.param vdd=3.0
.param vref=0.5
.param vfold=0.4
.param itail=60u

Vsupply vdd 0 {vdd}
Itail vdd source {itail}
Xpair gate_a gate_b drain_a drain_b source vdd input_pair
Vref common 0 {vref}
Vdiff diff_mv 0 0
Egate_a gate_a common diff_mv 0 0.5m
Egate_b gate_b common diff_mv 0 -0.5m
Vdrain_a drain_a 0 {vfold}
Vdrain_b drain_b 0 {vfold}

.control
set num_threads=1
* current difference at zero input, and its slope from 0.05 mV either side
dc vdiff -0.05 0.05 0.05
let difference = i(vdrain_a) - i(vdrain_b)
let current_a = i(vdrain_a)[1]
let current_b = i(vdrain_b)[1]
let slope = (difference[2] - difference[0]) / 0.1
let estimate_mv = -difference[1] / slope
print current_a current_b slope estimate_mv
set estimate = "$&estimate_mv"
dc vdiff -30 30 0.05
* offset_mv of the pair bench, tt sample 1
let bench_offset_mv = -0.632031
* a figure that can't be computed leaves these values, and fails
let ratio = 0
let difference_mv = 1e9
meas dc offset_mv find v(diff_mv) when i(vdrain_a)=i(vdrain_b)
let ratio = offset_mv / $estimate
let difference_mv = abs(offset_mv - bench_offset_mv)
print ratio difference_mv
* a factor of two or a swapped sign lands far outside this band
if ratio < 0.95 | ratio > 1.05 | difference_mv > 0.001
  echo "pair_offset_check: FAIL"
  quit 1
end
echo "pair_offset_check: pass"
quit 0
.endc
.end
