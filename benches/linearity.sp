integrator linearity over 11 charges after a warm-up integration, at Cin 10 pF and Cf 2 pF, read on a bench load of a 200 kOhm res_xhigh_po and the hold capacitor in place of the AFT stage; the bus path joins the measurement when precharge and mux exist

.include $ROOT/sizing/sizes.spice

.param vref=0.5
.param vinj=0.7
* a 1.41 um res_xhigh_po of this length reads 200.0 kOhm at tt
.param noise_resistor_l=135.367
* the top charge's step on two units of the feedback bank, rescaled below
.param top_v=4.0

Vsupply vdd 0 {vdd}
Ibias ibias 0 5u
Vref vref 0 {vref}
Vinj vinj 0 {vinj}

* Each 20 us cycle follows the plan's timing: reset to 2 us with the load
* capacitor discharged to 1.5 us, the before reading at 10 us, the charge at
* 10.1 us and the after reading at 19 us. The charge returns during the next
* reset. The warm-up cycle takes the top charge, and the 11 measured cycles
* take 0 to 10 tenths of it.
Vreset reset 0 pulse({vdd} 0 2u 10n 10n 17.98u 20u)
Vreset_b reset_b 0 pulse(0 {vdd} 2u 10n 10n 17.98u 20u)
Vdischarge discharge 0 pulse({vdd} 0 1.5u 10n 10n 18.48u 20u)
Vstep step 0 pwl( 0 {top_v} 10.1u {top_v} 10.11u 0 20.2u 0 20.21u {top_v} 30.1u {top_v}
+ 30.11u {top_v} 40.2u {top_v} 40.21u {top_v} 50.1u {top_v} 50.11u {top_v*0.9} 60.2u {top_v*0.9}
+ 60.21u {top_v} 70.1u {top_v} 70.11u {top_v*0.8} 80.2u {top_v*0.8} 80.21u {top_v} 90.1u {top_v}
+ 90.11u {top_v*0.7} 100.2u {top_v*0.7} 100.21u {top_v} 110.1u {top_v} 110.11u {top_v*0.6}
+ 120.2u {top_v*0.6} 120.21u {top_v} 130.1u {top_v} 130.11u {top_v*0.5} 140.2u {top_v*0.5}
+ 140.21u {top_v} 150.1u {top_v} 150.11u {top_v*0.4} 160.2u {top_v*0.4} 160.21u {top_v}
+ 170.1u {top_v} 170.11u {top_v*0.3} 180.2u {top_v*0.3} 180.21u {top_v} 190.1u {top_v}
+ 190.11u {top_v*0.2} 200.2u {top_v*0.2} 200.21u {top_v} 210.1u {top_v} 210.11u {top_v*0.1}
+ 220.2u {top_v*0.1} 220.21u {top_v} 230.1u {top_v} 230.11u 0 240.2u 0 240.21u {top_v})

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

* AFT bench load with its discharge switch to VREF, and a replica of its resistor
XRload out hold 0 sky130_fd_pr__res_xhigh_po W=1.41 L={noise_resistor_l}
XCload hold vref sky130_fd_pr__cap_mim_m3_1 W={hold_capacitor_side} L={hold_capacitor_side}
XMdischarge hold discharge vref 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
XRreplica replica 0 0 sky130_fd_pr__res_xhigh_po W=1.41 L={noise_resistor_l}
Vreplica replica 0 0.1
Bcf cf_value 0 v={cf}

.control
set num_threads=1

* The extracted bank's wiring adds to Cf, so the warm-up cycle alone runs
* first, and the top charge is scaled to give 2.0 V at its after reading.
tran 50n 19.5u 0 50n
meas tran first_before find v(hold) at=10u
meas tran first_after find v(hold) at=19u
let top_scaled = v(step)[0] * 2 / (first_after - first_before)
alterparam top_v = $&top_scaled
set top_scaled = "$&top_scaled"
reset

tran 50n 239.5u 0 50n
let last = length(time) - 1
let load_kohm = -1e-4 / i(vreplica)[last]
let cf_pf = 1e12 * v(cf_value)[last]
let charge = vector(11)
let sampled = vector(11)
let level = 0
while level lt 11
  let before_at = 30u + 20u * level
  let after_at = 39u + 20u * level
  meas tran before find v(hold) at=$&before_at
  meas tran after find v(hold) at=$&after_at
  let sampled[level] = after - before
  let level = level + 1
end
let spread = charge - mean(charge)
let slope = mean(spread * (sampled - mean(sampled))) / mean(spread * spread)
let residual = sampled - mean(sampled) - slope * spread
let span_v = sampled[10] - sampled[0]
let error_pct = 100 * vecmax(abs(residual)) / 2
echo top_scaled = $top_scaled
print load_kohm span_v
echo outputs $&sampled
if abs(cf_pf - 2) gt 0.01
  echo "error_pct = refused, the bench sets feedback code 0100 for Cf 2 pF and was given another Cf"
else
  if abs(span_v - 2) gt 0.5
    echo "error_pct = refused, the top charge moved the output by $&span_v V, far from 2.0 V, so the output did not take the charges"
  else
    print error_pct
  end
end
.endc

.end
