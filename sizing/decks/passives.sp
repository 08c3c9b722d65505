passive devices of the channel at one corner
@header@
Vresistor resistor 0 1
XR resistor 0 0 sky130_fd_pr__res_xhigh_po W=@rwidth@ L=@rlength@
Vfeedback feedback 0 dc 0 ac 1
XCfeedback feedback 0 sky130_fd_pr__cap_mim_m3_1 W=@feedback_side@ L=@feedback_side@
Vinjection injection 0 dc 0 ac 1
XCinjection injection 0 sky130_fd_pr__cap_mim_m3_1 W=@injection_side@ L=@injection_side@
@holds@
* the extracted injection bank
Vbank bank 0 dc 0 ac 1
@bank@
.control
set num_threads=1
op
let resistance = abs(1 / i(Vresistor))
print resistance
ac lin 1 1e6 1e6
let feedback_unit = abs(imag(i(Vfeedback))) / (2 * pi * 1e6)
let injection_unit = abs(imag(i(Vinjection))) / (2 * pi * 1e6)
let bank = abs(imag(i(Vbank))) / (2 * pi * 1e6)
print feedback_unit injection_unit bank
@hold_lines@
echo "sizing run complete"
.endc
.end
