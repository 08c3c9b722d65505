open-loop OTA with its output held at @level@ V by a DC servo
@header@
@netlist@
Xota inp inm out vdd 0 ibias ota
Vsupply vdd 0 {vdd}
Ibias ibias 0 @reference@u
@nodeset@
Vinp inp 0 @vref@
* The servo closes at DC only, through a pole at 0.16 pHz, and the AC
* drive sits in series with it. A servo through a large inductor with a
* large drive capacitor leaves the AC matrix so ill-conditioned that false
* 0 dB points appear between 100 kHz and 10 MHz.
Eservo servo 0 value={@vref@ + v(out) - @level@}
Rservo servo filtered 1e9
Cservo filtered 0 1e3
Vdrive inm filtered dc 0 ac 1
Cload out 0 @load@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let offset = v(inm) - @vref@
let pair_gm = @m.xota.xpair_a_0.msky130_fd_pr__pfet_g5v0d10v5[gm]
let pair_current = abs(@m.xota.xpair_a_0.msky130_fd_pr__pfet_g5v0d10v5[id])
let pair_gate = @m.xota.xpair_a_0.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let sink_gm = @m.xota.xsink_a_0.msky130_fd_pr__nfet_g5v0d10v5[gm]
let sink_current = abs(@m.xota.xsink_a_0.msky130_fd_pr__nfet_g5v0d10v5[id])
let tail_current = abs(@m.xota.xtail_0.msky130_fd_pr__pfet_g5v0d10v5[id])
let tail_gm = @m.xota.xtail_0.msky130_fd_pr__pfet_g5v0d10v5[gm]
let source_current = abs(@m.xota.xsource_p_b_0.msky130_fd_pr__pfet_g5v0d10v5[id])
let source_gm = @m.xota.xsource_p_b_0.msky130_fd_pr__pfet_g5v0d10v5[gm]
let supply_current = abs(i(Vsupply))
let fold_level = v(xota.fold_b)
let top_level = v(xota.top_b)
print offset pair_gm pair_current pair_gate sink_gm sink_current tail_current tail_gm source_current source_gm supply_current fold_level top_level
ac dec 20 1 1e9
let gain = vm(out) / vm(inm)
let gain_db = db(gain)
let phase = cph(out) * 180 / pi
meas ac dc_gain_db find gain_db at=10
meas ac ugf when gain_db=0
meas ac phase_margin find phase when gain_db=0
wrdata gain.txt gain_db
echo "sizing run complete"
.endc
.end
