OTA in its integrator connection during the transfer, Cin @cin@, hold setting @rhold@
@header@
@netlist@
Xota inp sum out vdd 0 ibias ota
Vsupply vdd 0 {vdd}
Ibias ibias 0 @reference@u
@nodeset@
* the noise input is the non-inverting input alone
Vinp inp 0 dc @vref@ ac 1
Vref vref 0 @vref@
Ccolumn sum vref @cin@
@feedback@
@injection@
* A noiseless 1 TOhm path gives the floating summing node its DC level
* and holds the output at @level@ V.
Rlevel sum level 1e12 noisy=0
Elevel level 0 value={v(out) - @level@ + @vref@}
* AFT branch; its resistor's noise is the hold kT/C, counted apart
Rhold out hold @rhold@ noisy=0
@hold@
@stimulus@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(out) v(sum)
@analysis@
echo "sizing run complete"
.endc
.end
