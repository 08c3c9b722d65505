transmission gate of @nfingers@ nfet W=@nwidth@ L=@nlength@ and @pfingers@ pfet W=@pwidth@ L=@plength@
@header@
.subckt nfinger d g s b
Xdevice d g s b sky130_fd_pr__nfet_g5v0d10v5 W=@nwidth@ L=@nlength@ nf=1
.ends
.subckt pfinger d g s b
Xdevice d g s b sky130_fd_pr__pfet_g5v0d10v5 W=@pwidth@ L=@plength@ nf=1
.ends
.subckt switch left right on off vdd
@fingers@
.ends
Vsupply vdd 0 {vdd}
* on-resistance, the right side 1 mV above the left
Vlevel a 0 1.5
Voffset b a 1m
Xon a b vdd 0 vdd switch
* released charge, both sides held while the gates ramp off
Vleft left 0 1.5
Vright right 0 1.5
Von on 0 pwl(0 {vdd} 1n {vdd} 6n 0)
Voff off 0 pwl(0 0 1n 0 6n {vdd})
Xoff left right on off vdd switch
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vlevel 0.5 2.5 0.1
let level = v(a)
let ron = 1m / abs(i(voffset))
wrdata ron.txt level ron
foreach name 050 150 250
  let level = $name / 100
  alter vleft dc = $&level
  alter vright dc = $&level
  tran 10p 10n
  let released = integ(i(vleft) + i(vright))
  let charge = released[length(released) - 1]
  echo "charge_$name = $&charge"
end
echo "sizing run complete"
.endc
.end
