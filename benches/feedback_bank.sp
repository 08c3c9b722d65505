feedback_bank capacitance of each bit through its select switches, and the summing-node load

.param vdd=3.0
.param vref=0.5
.param vout=1.0
.param vstep=1.0
.param vsum_step=0.1

Vsupply vdd 0 {vdd}
Vref vref 0 {vref}

* Five banks, one for each bit alone and one with no bit selected. Each output
* steps up by 1 V, and a charge meter (one volt per coulomb) reads the charge
* that leaves the summing node.
Vstep step 0 pwl(0 {vout} 1u {vout} 1.1u {vout + vstep})

Vsum0 vref sum0 0
Fsum0 0 charge0 Vsum0 1
Csum0 charge0 0 1
Rsum0 charge0 0 1e15
Xbit0 sum0 step vref vdd 0 0 0 0 vdd vdd vdd vdd 0 feedback_bank

Vsum1 vref sum1 0
Fsum1 0 charge1 Vsum1 1
Csum1 charge1 0 1
Rsum1 charge1 0 1e15
Xbit1 sum1 step vref 0 vdd 0 0 vdd 0 vdd vdd vdd 0 feedback_bank

Vsum2 vref sum2 0
Fsum2 0 charge2 Vsum2 1
Csum2 charge2 0 1
Rsum2 charge2 0 1e15
Xbit2 sum2 step vref 0 0 vdd 0 vdd vdd 0 vdd vdd 0 feedback_bank

Vsum3 vref sum3 0
Fsum3 0 charge3 Vsum3 1
Csum3 charge3 0 1
Rsum3 charge3 0 1e15
Xbit3 sum3 step vref 0 0 0 vdd vdd vdd vdd 0 vdd 0 feedback_bank

Vsum_none vref sum_none 0
Fsum_none 0 charge_none Vsum_none 1
Csum_none charge_none 0 1
Rsum_none charge_none 0 1e15
Xnone sum_none step vref 0 0 0 0 vdd vdd vdd vdd vdd 0 feedback_bank

* code 0100 (Cf = 2 pF), its summing node stepped by 0.1 V with the output held
Vsum_drive sum_drive 0 pwl(0 {vref} 1u {vref} 1.1u {vref + vsum_step})
Vsum_load sum_drive sum_load 0
Fsum_load 0 charge_load Vsum_load 1
Csum_load charge_load 0 1
Rsum_load charge_load 0 1e15
Vout_load out_load 0 {vout}
Xload sum_load out_load vref 0 0 vdd 0 vdd vdd 0 vdd vdd 0 feedback_bank

* the meters start from zero, so the switches' junction leakage adds only
* about 0.01% over the measured window
.ic v(charge0)=0 v(charge1)=0 v(charge2)=0 v(charge3)=0 v(charge_none)=0 v(charge_load)=0
.tran 10n 3u

.meas tran before0 find v(charge0) at=0.9u
.meas tran after0 find v(charge0) at=2.5u
.meas tran c0 param='-(after0 - before0) / vstep'
.meas tran before1 find v(charge1) at=0.9u
.meas tran after1 find v(charge1) at=2.5u
.meas tran c1 param='-(after1 - before1) / vstep'
.meas tran before2 find v(charge2) at=0.9u
.meas tran after2 find v(charge2) at=2.5u
.meas tran c2 param='-(after2 - before2) / vstep'
.meas tran before3 find v(charge3) at=0.9u
.meas tran after3 find v(charge3) at=2.5u
.meas tran c3 param='-(after3 - before3) / vstep'
.meas tran before_none find v(charge_none) at=0.9u
.meas tran after_none find v(charge_none) at=2.5u
.meas tran c_none param='-(after_none - before_none) / vstep'
.meas tran before_load find v(charge_load) at=0.9u
.meas tran after_load find v(charge_load) at=2.5u
.meas tran c_load param='(after_load - before_load) / vsum_step'

* bits 1 to 3 against their unit counts times bit 0, the one-unit bit, in percent
.meas tran error1 param='100 * (c1 / (2 * c0) - 1)'
.meas tran error2 param='100 * (c2 / (4 * c0) - 1)'
.meas tran error3 param='100 * (c3 / (8 * c0) - 1)'
.meas tran worse12 param='abs(error1) > abs(error2) ? error1 : error2'
.meas tran ratio_error_pct param='abs(worse12) > abs(error3) ? worse12 : error3'

.meas tran cf_pf param='1e12 * c2'
.meas tran off_coupling_ff param='1e15 * c_none'
.meas tran sum_parasitic_ff param='1e15 * (c_load - c2)'
.end
