ota open-loop gain, unity-gain frequency, phase margin, slew rate, white noise and supply current

.include $ROOT/sizing/sizes.spice

.param vref=0.5
.param load=7p

* the corner's res_xhigh_po values, replaced by the replicas' before any analysis
.param degeneration_ohm=22k
.param fold_ohm=52k
.param top_ohm=50k

Vsupply vdd 0 {vdd}
Ibias ibias 0 5u
Vreference reference 0 {vref}

* The step on inp is used by the transient only. Every other analysis sees
* its dc value, VREF.
Vinp inp 0 dc {vref} pulse(0.6 1.4 200n 1n 1n 1u)

* The servo holds the output at v(level) through a pole at 0.16 pHz, with
* the AC drive in series. With v(level) at VREF the servo is unity feedback
* at DC, and the transient makes it unity feedback at every frequency by
* shrinking its filter.
Vlevel level 0 {vref}
Eservo servo reference out level 1
Rservo servo filtered 1e9 noisy=0
Cservo filtered 0 1e3
Vdrive inm filtered dc 0 ac 1
Iprobe 0 out dc 0 ac 0
Cload out 0 {load}

Xdut inp inm out vdd 0 ibias ota

* The kit's res_xhigh_po turns negative above about 100 V, and gmin stepping
* finds operating points with a sink source at hundreds of kilovolts. Source
* stepping from the sinks' intended levels finds the intended point at every
* corner and output level.
.nodeset v(xdut.sink_a)=0.1 v(xdut.sink_b)=0.1 v(xdut.sink_reference)=0.1 v(xdut.sink_bias)=0.1
+ v(xdut.fold_a)=0.3 v(xdut.fold_b)=0.3 v(xdut.tail)=1.5
.option gminsteps=0

* res_xhigh_po replicas of the OTA's three sizes
XRdegeneration_replica degeneration_replica 0 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_replica fold_replica 0 0 sky130_fd_pr__res_xhigh_po W={fold_resistor_w} L={fold_resistor_l}
XRtop_replica top_replica 0 0 sky130_fd_pr__res_xhigh_po W={top_resistor_w} L={top_resistor_l}
Vdegeneration_replica degeneration_replica 0 0.1
Vfold_replica fold_replica 0 0.1
Vtop_replica top_replica 0 0.1

* ngspice gives the kit's res_xhigh_po no thermal noise. Each companion is a
* plain resistor on an open node that drives 4kT/R of count resistors in
* parallel across them through a transconductance, and carries no current
* at DC.
.subckt companion plus minus ohm=1 count=1
Rcompanion open minus {ohm / count}
Gcompanion plus minus open minus {count / ohm}
.ends companion

Xcompanion_sink_a xdut.sink_a 0 companion ohm={degeneration_ohm} count=13
Xcompanion_sink_b xdut.sink_b 0 companion ohm={degeneration_ohm} count=13
Xcompanion_sink_reference xdut.sink_reference 0 companion ohm={degeneration_ohm}
Xcompanion_sink_bias xdut.sink_bias 0 companion ohm={degeneration_ohm}
Xcompanion_fold_replica xdut.fold_replica 0 companion ohm={fold_ohm}
Xcompanion_top_replica vdd xdut.top_replica companion ohm={top_ohm}

.control
set num_threads=1

* Unity feedback at VREF. The supply current includes the 5 uA that IBIAS
* sinks, which the OTA's reference device draws from VDD.
op
let supply_ua = -1e6 * i(vsupply)
let degeneration_kohm = -1e-4 / i(vdegeneration_replica)
let fold_kohm = -1e-4 / i(vfold_replica)
let top_kohm = -1e-4 / i(vtop_replica)
print supply_ua degeneration_kohm fold_kohm top_kohm
let degeneration_value = 1e3 * degeneration_kohm
let fold_value = 1e3 * fold_kohm
let top_value = 1e3 * top_kohm
alterparam degeneration_ohm = $&degeneration_value
alterparam fold_ohm = $&fold_value
alterparam top_ohm = $&top_value
reset

* phase margin in unity feedback at VREF, the reset level
ac dec 40 1e5 1e8
let gain_db = db(v(out) / v(inm))
let phase = 180 / pi * cph(v(out) / v(inm))
meas ac ugf_reset when gain_db=0
meas ac pm_deg find phase when gain_db=0

* gain at 10 Hz at each output level
ac lin 1 10 10
let gain_0p5_db = db(v(out) / v(inm))
print gain_0p5_db
set gain_0p5 = "$&gain_0p5_db"
alter vlevel dc = 0.7
ac lin 1 10 10
let gain_0p7_db = db(v(out) / v(inm))
print gain_0p7_db
set gain_0p7 = "$&gain_0p7_db"
alter vlevel dc = 2.3
ac lin 1 10 10
let gain_2p3_db = db(v(out) / v(inm))
print gain_2p3_db
set gain_2p3 = "$&gain_2p3_db"
alter vlevel dc = 2.5
ac lin 1 10 10
let gain_2p5_db = db(v(out) / v(inm))
print gain_2p5_db
set gain_2p5 = "$&gain_2p5_db"
alter vlevel dc = 1.5
ac lin 1 10 10
let gain_1p5_db = db(v(out) / v(inm))
print gain_1p5_db
compose middle values $gain_0p7 $&gain_1p5_db $gain_2p3
compose ends values $gain_0p5 $gain_2p5
let gain_mid_db = vecmin(middle)
let gain_ends_db = vecmin(ends)
print gain_mid_db gain_ends_db

* unity-gain frequency at 1.5 V
ac dec 40 1e5 1e8
let gain_db = db(v(out) / v(inm))
meas ac ugf when gain_db=0
let ugf_mhz = ugf / 1e6
print ugf_mhz

* output capacitance at 1.5 V, less the load, with the drive off and 1 A into the output
alter vdrive acmag = 0
alter iprobe acmag = 1
ac lin 1 1e6 1e6
let own_output_pf = 1e12 * (imag(1 / v(out)) / (2 * pi * 1e6) - @cload[capacitance])
print own_output_pf
alter vdrive acmag = 1
alter iprobe acmag = 0

* White noise at 1.5 V is the floor of the input-referred density from
* 100 kHz to 10 MHz. A NaN or a density that is not positive is refused.
noise v(out) vdrive dec 10 1e5 1e7
setplot previous
let positive = inoise_spectrum gt 0
if vecmin(positive) gt 0.5
  let noise_nv = 1e9 * vecmin(inoise_spectrum)
  print noise_nv
else
  echo "noise_nv = refused, a noise density is NaN or not positive"
end

* slew rate in unity feedback from 0.6 V to 1.4 V and back, between 0.76 V and 1.24 V
option noinit
alter vlevel dc = 0.5
alter rservo = 1
alter cservo = 1f
tran 1n 2400n 0 1n
meas tran rise_start when v(out)=0.76 rise=1
meas tran rise_end when v(out)=1.24 rise=1
meas tran fall_start when v(out)=1.24 fall=1
meas tran fall_end when v(out)=0.76 fall=1
let slew_up_v_us = 0.48 / (rise_end - rise_start) / 1e6
let slew_down_v_us = 0.48 / (fall_end - fall_start) / 1e6
print slew_up_v_us slew_down_v_us
.endc

.end
