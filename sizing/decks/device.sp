device table of sky130_fd_pr__@type@fet_g5v0d10v5, L = @length@ um
@header@
Vdrain drain 0 @drain@
Vgate gate 0 0 ac 1
Xdevice drain gate 0 0 sky130_fd_pr__@type@fet_g5v0d10v5 W=@width@ L=@length@ nf=1
* the drain current as a voltage, for .noise
Hsense sense 0 Vdrain 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @m.xdevice.msky130_fd_pr__@type@fet_g5v0d10v5[id] @m.xdevice.msky130_fd_pr__@type@fet_g5v0d10v5[gm] @m.xdevice.msky130_fd_pr__@type@fet_g5v0d10v5[gds] @m.xdevice.msky130_fd_pr__@type@fet_g5v0d10v5[vdsat]
dc Vgate @start@ @stop@ @step@
let current = abs(@m.xdevice.msky130_fd_pr__@type@fet_g5v0d10v5[id])
let gm = @m.xdevice.msky130_fd_pr__@type@fet_g5v0d10v5[gm]
let gds = @m.xdevice.msky130_fd_pr__@type@fet_g5v0d10v5[gds]
let vdsat = abs(@m.xdevice.msky130_fd_pr__@type@fet_g5v0d10v5[vdsat])
wrdata dc.txt current gm gds vdsat
@noise@
echo "sizing run complete"
.endc
.end
