OTA in unity feedback at VREF, as in reset, solved from the latched state
@header@
@netlist@
Xota inp out out vdd 0 ibias ota
Vsupply vdd 0 {vdd}
Ibias ibias 0 @reference@u
Vinp inp 0 @vref@
@nodeset@
.control
set num_threads=1
op
let start_offset = v(out) - v(inp)
print start_offset
@levels@
echo "sizing run complete"
.endc
.end
