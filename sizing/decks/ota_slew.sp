OTA as a unity-gain buffer into its load, stepped up and down
@header@
@netlist@
Xota inp out out vdd 0 ibias ota
Vsupply vdd 0 {vdd}
Ibias ibias 0 @reference@u
@nodeset@
Vinp inp 0 pulse(@low@ @high@ 1u 1n 1n 2u 4u)
Cload out 0 @load@
.control
set num_threads=1
tran 1n 5u
meas tran rise_start when v(out)=@rise_start@ rise=1
meas tran rise_end when v(out)=@rise_end@ rise=1
meas tran fall_start when v(out)=@rise_end@ fall=1
meas tran fall_end when v(out)=@rise_start@ fall=1
let span = @rise_end@ - @rise_start@
let slew_up = span / (rise_end - rise_start) / 1e6
let slew_down = span / (fall_end - fall_start) / 1e6
print slew_up slew_down
echo "sizing run complete"
.endc
.end
