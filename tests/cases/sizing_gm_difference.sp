gm/Id of sky130_fd_pr__@type@fet_g5v0d10v5 from operating points either side of @gate@ V
@header@
Vdrain drain 0 @drain@
Vgate gate 0 @gate@
Xdevice drain gate 0 0 sky130_fd_pr__@type@fet_g5v0d10v5 W=@width@ L=@length@ nf=1
.control
set num_threads=1
op
let current = abs(i(Vdrain))
echo "current_middle = $&current"
alter Vgate dc = @low@
op
let current = abs(i(Vdrain))
echo "current_low = $&current"
alter Vgate dc = @high@
op
let current = abs(i(Vdrain))
echo "current_high = $&current"
echo "sizing run complete"
.endc
.end
