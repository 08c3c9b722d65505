OTA in its integrator with the AFT branch at its noise setting over one row window, Cin @cin@, @condition@
@header@
@netlist@
Xota inp sum out vdd 0 ibias ota
Vsupply vdd 0 {vdd}
Ibias ibias 0 @reference@u
@nodeset@
Vinp inp 0 @vref@
Vref vref 0 @vref@
Ccolumn sum vref @cin@
@feedback@
@injection@
* reset switch across the feedback capacitance
@reset@
* AFT branch; the AFT and discharge switches have no half-size dummies here
XRhold out aft 0 sky130_fd_pr__res_xhigh_po W=@resistor_width@ L=@resistor_length@
@sample@
@discharge@
XChold hold vref sky130_fd_pr__cap_mim_m3_1 W=@hold_side@ L=@hold_side@
* phases of the plan's timing table
Vreset reset 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Vreset_off reset_off 0 pwl(0 0 2u 0 2.01u {vdd})
Vdischarge discharge 0 pwl(0 {vdd} 1.5u {vdd} 1.51u 0)
Vdischarge_off discharge_off 0 pwl(0 0 1.5u 0 1.51u {vdd})
Vsample sample 0 pwl(0 0 10.1u 0 10.11u {vdd} 19u {vdd} 19.01u 0)
Vsample_off sample_off 0 pwl(0 {vdd} 10.1u {vdd} 10.11u 0 19u 0 19.01u {vdd})
* The test capacitor stands in for the pixel and TFT, and moves the
* output by about 1 V at 10.1 us.
Ctest sum step @test_capacitance@
Vstep step 0 pwl(0 0 10.1u 0 10.11u -@test_step@)
.control
set num_threads=1
@analysis@
echo "sizing run complete"
.endc
.end
