integrator settling after a charge step that moves its output by 2.0 V, at Cin 30 pF and Cf 2 pF, with a bench load of a 25 kOhm res_xhigh_po and the hold capacitor in place of the AFT stage, which the hold stage replaces when it exists

.include $ROOT/sizing/sizes.spice

.param vref=0.5
.param vinj=0.7
* a 1.41 um res_xhigh_po of this length reads 25.0 kOhm at tt
.param settle_resistor_l=16.892
* the step on two units of the feedback bank, rescaled below
.param step_v=4.0

Vsupply vdd 0 {vdd}
Ibias ibias 0 5u
Vref vref 0 {vref}
Vinj vinj 0 {vinj}

* reset opens at 1 us, and the step falls at 2 us
Vreset reset 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vreset_b reset_b 0 pwl(0 0 1u 0 1.01u {vdd})
Vstep step 0 pwl(0 {step_v} 2u {step_v} 2.01u 0)

* feedback code 0100, injection code 0 with the bottom plates held at VINJ
Vinject inject 0 0
Vinject_b inject_b 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}

Xdut sum out vref vinj ibias reset reset_b inject inject_b
+ low low high low high high low high
+ low low low low low low low low high high high high high high high high
+ vdd 0 integrator

Ccolumn sum 0 {cin}
XCtest_a sum step sky130_fd_pr__cap_mim_m3_1 W={feedback_capacitor_side} L={feedback_capacitor_side}
XCtest_b sum step sky130_fd_pr__cap_mim_m3_1 W={feedback_capacitor_side} L={feedback_capacitor_side}

* AFT bench load, and a replica of its resistor for the corner's value
XRload out hold 0 sky130_fd_pr__res_xhigh_po W=1.41 L={settle_resistor_l}
XCload hold vref sky130_fd_pr__cap_mim_m3_1 W={hold_capacitor_side} L={hold_capacitor_side}
XRreplica replica 0 0 sky130_fd_pr__res_xhigh_po W=1.41 L={settle_resistor_l}
Vreplica replica 0 0.1
Bcf cf_value 0 v={cf}

.control
set num_threads=1

* The extracted bank's wiring adds to Cf, so a first run measures the swing,
* and the step is scaled to move the output by 2.0 V.
tran 10n 14u 0 20n
meas tran first_before find v(out) at=1.99u
meas tran first_after find v(out) at=13.9u
let step_scaled = v(step)[0] * 2 / (first_after - first_before)
alterparam step_v = $&step_scaled
set step_scaled = "$&step_scaled"
reset

tran 10n 14u 0 20n
let tolerance = 2e-3
let last = length(time) - 1
let final_out = v(out)[last]
let final_hold = v(hold)[last]
meas tran before_step find v(out) at=1.99u
meas tran out_late find v(out) at=12u
meas tran hold_late find v(hold) at=12u
let swing_v = final_out - before_step
let load_kohm = -1e-4 / i(vreplica)[last]
let cf_pf = 1e12 * v(cf_value)[last]
let out_outside = abs(v(out) - final_out) gt tolerance
let hold_outside = abs(v(hold) - final_hold) gt tolerance
let out_us = 1e6 * (vecmax(out_outside * time) - 2u)
let hold_us = 1e6 * (vecmax(hold_outside * time) - 2u)
echo step_scaled = $step_scaled
print swing_v load_kohm out_us hold_us
let drift = abs(final_out - out_late) + abs(final_hold - hold_late)
if abs(cf_pf - 2) gt 0.01
  echo "time_us = refused, the bench sets feedback code 0100 for Cf 2 pF and was given another Cf"
else
  if abs(swing_v - 2) gt 0.5
    echo "time_us = refused, the step moved the output by $&swing_v V, far from 2.0 V, so the output did not take the step"
  else
    if drift gt tolerance / 4
      echo "time_us = refused, the output still moves in the last 2 us, so its final value is not known"
    else
      let time_us = out_us
      if hold_us gt out_us
        let time_us = hold_us
      end
      print time_us
    end
  end
end
.endc

.end
