injection_bank charge of each bit for a step of its bottom plates from VINJ to VSS

.param vdd=3.0
.param vref=0.5
.param vinj=0.7

* the top plate is held at VREF through an ammeter, as the integrator holds its summing node
Vref ref 0 {vref}
Vtop ref top 0

* the charge that flows through the ammeter, one volt per coulomb
Fcharge 0 charge Vtop 1
Ccharge charge 0 1
Rcharge charge 0 1e15

* Each bit's bottom plates fall from VINJ to VSS in their own microsecond,
* through an NMOS from VINJ that opens and an NMOS to VSS that closes 20 ns
* later, both driven at VDD level as the channel's injection driver is.
Vinj vinj 0 {vinj}
Vhigh0 high0 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vlow0 low0 0 pwl(0 0 1.02u 0 1.03u {vdd})
Xhigh0 bottom0 high0 vinj 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Xlow0 bottom0 low0 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Vhigh1 high1 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Vlow1 low1 0 pwl(0 0 2.02u 0 2.03u {vdd})
Xhigh1 bottom1 high1 vinj 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Xlow1 bottom1 low1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Vhigh2 high2 0 pwl(0 {vdd} 3u {vdd} 3.01u 0)
Vlow2 low2 0 pwl(0 0 3.02u 0 3.03u {vdd})
Xhigh2 bottom2 high2 vinj 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Xlow2 bottom2 low2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Vhigh3 high3 0 pwl(0 {vdd} 4u {vdd} 4.01u 0)
Vlow3 low3 0 pwl(0 0 4.02u 0 4.03u {vdd})
Xhigh3 bottom3 high3 vinj 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Xlow3 bottom3 low3 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Vhigh4 high4 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
Vlow4 low4 0 pwl(0 0 5.02u 0 5.03u {vdd})
Xhigh4 bottom4 high4 vinj 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Xlow4 bottom4 low4 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Vhigh5 high5 0 pwl(0 {vdd} 6u {vdd} 6.01u 0)
Vlow5 low5 0 pwl(0 0 6.02u 0 6.03u {vdd})
Xhigh5 bottom5 high5 vinj 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Xlow5 bottom5 low5 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Vhigh6 high6 0 pwl(0 {vdd} 7u {vdd} 7.01u 0)
Vlow6 low6 0 pwl(0 0 7.02u 0 7.03u {vdd})
Xhigh6 bottom6 high6 vinj 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Xlow6 bottom6 low6 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Vhigh7 high7 0 pwl(0 {vdd} 8u {vdd} 8.01u 0)
Vlow7 low7 0 pwl(0 0 8.02u 0 8.03u {vdd})
Xhigh7 bottom7 high7 vinj 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
Xlow7 bottom7 low7 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1

Xbank top bottom0 bottom1 bottom2 bottom3 bottom4 bottom5 bottom6 bottom7 0 injection_bank

* A second bank with its bottom plates held at VINJ takes a 0.1 V step on its
* top plate, for the load that the bank puts on the summing node.
Vload_drive load_drive 0 pwl(0 {vref} 1u {vref} 1.1u {vref + 0.1})
Vload load_drive load_top 0
Fload 0 load_charge Vload 1
Cload load_charge 0 1
Rload load_charge 0 1e15
Xload load_top vinj vinj vinj vinj vinj vinj vinj vinj 0 injection_bank

.ic v(charge)=0 v(load_charge)=0
.tran 5n 9u

.meas tran before0 find v(charge) at=0.9u
.meas tran after0 find v(charge) at=1.6u
.meas tran q0 param='after0 - before0'
.meas tran before1 find v(charge) at=1.9u
.meas tran after1 find v(charge) at=2.6u
.meas tran q1 param='after1 - before1'
.meas tran before2 find v(charge) at=2.9u
.meas tran after2 find v(charge) at=3.6u
.meas tran q2 param='after2 - before2'
.meas tran before3 find v(charge) at=3.9u
.meas tran after3 find v(charge) at=4.6u
.meas tran q3 param='after3 - before3'
.meas tran before4 find v(charge) at=4.9u
.meas tran after4 find v(charge) at=5.6u
.meas tran q4 param='after4 - before4'
.meas tran before5 find v(charge) at=5.9u
.meas tran after5 find v(charge) at=6.6u
.meas tran q5 param='after5 - before5'
.meas tran before6 find v(charge) at=6.9u
.meas tran after6 find v(charge) at=7.6u
.meas tran q6 param='after6 - before6'
.meas tran before7 find v(charge) at=7.9u
.meas tran after7 find v(charge) at=8.6u
.meas tran q7 param='after7 - before7'

.meas tran carry0 param='q0'
.meas tran carry1 param='q1 - q0'
.meas tran carry2 param='q2 - q0 - q1'
.meas tran carry3 param='q3 - q0 - q1 - q2'
.meas tran carry4 param='q4 - q0 - q1 - q2 - q3'
.meas tran carry5 param='q5 - q0 - q1 - q2 - q3 - q4'
.meas tran carry6 param='q6 - q0 - q1 - q2 - q3 - q4 - q5'
.meas tran carry7 param='q7 - q0 - q1 - q2 - q3 - q4 - q5 - q6'

.meas tran step_fc param='1e15 * max(max(max(max(max(max(max(carry0, carry1), carry2), carry3), carry4), carry5), carry6), carry7)'
.meas tran least_step_fc param='1e15 * min(min(min(min(min(min(min(carry0, carry1), carry2), carry3), carry4), carry5), carry6), carry7)'
.meas tran range_pc param='1e12 * (q0 + q1 + q2 + q3 + q4 + q5 + q6 + q7)'
.meas tran load_before find v(load_charge) at=0.9u
.meas tran load_after find v(load_charge) at=2.5u
.meas tran top_load_pf param='1e12 * (load_after - load_before) / 0.1'
.end
