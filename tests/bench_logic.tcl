source tests/setup.tcl

set folder build/tests/bench_logic
file delete -force $folder
file mkdir $folder

# The live deck runs on stand-in cells of ideal elements, so each case knows
# its answer. A conductance that follows its gate stands in for a kit switch.
set kit_switch {
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b W=1 L=1 nf=1
Bswitch d s I=V(d,s) * (V(g) > 1.5 ? 1m : 1p)
.ends
}

proc run_deck {bench stand_ins} {
    global folder
    set handle [open benches/$bench.sp r]
    set lines [split [read $handle] \n]
    close $handle
    set path $folder/$bench.[incr ::run].sp
    set handle [open $path w]
    puts $handle [lindex $lines 0]
    puts $handle ".param vdd=3.0"
    puts $handle $stand_ins
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
    catch {exec ngspice -b $path 2>@1} output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc pick {figures names} {
    lmap name $names {
        if {[dict exists $figures $name]} {
            format %.4f [dict get $figures $name]
        } else {
            set name missing
        }
    }
}

# Figures agree within 0.002 plus 0.02% of the expected value, which the
# charge meters' leakage and the time step stay well inside.
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {$want eq "missing" || $got eq "missing"} {
            if {$want ne $got} {
                return 0
            }
        } elseif {abs($got - $want) > 0.002 + 2e-4 * abs($want)} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch near near

# per-bit capacitances in fF, bit 0 first
proc injection_stand_in {capacitances} {
    set lines [list ".subckt injection_bank top [join [lmap b {0 1 2 3 4 5 6 7} {set b bottom$b}]] shield"]
    set bit 0
    foreach value $capacitances {
        lappend lines "C$bit top bottom$bit ${value}f"
        incr bit
    }
    lappend lines "Cshield top shield 100f" ".ends"
    return [join [concat [list $::kit_switch] $lines] \n]
}

proc binary {unit {changes {}}} {
    set values {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend values [expr {$unit * (1 << $bit)}]
    }
    foreach {bit delta} $changes {
        lset values $bit [expr {[lindex $values $bit] + $delta}]
    }
    return $values
}

set injection_figures {step_fc least_step_fc range_pc top_load_pf}

test injection-binary {an exact binary bank: every step is one unit} -match near -body {
    pick [run_deck injection_bank [injection_stand_in [binary 10]]] $injection_figures
} -result {7.000 7.000 1.785 2.650}

test injection-past-limit {a unit just past the 10 fC step} -match near -body {
    pick [run_deck injection_bank [injection_stand_in [binary 14.3]]] step_fc
} -result {10.010}

test injection-heavy-top {the top bit two units heavy gives the largest step at the last carry} -match near -body {
    pick [run_deck injection_bank [injection_stand_in [binary 10 {7 20}]]] {step_fc least_step_fc}
} -result {21.000 7.000}

test injection-heavy-low {bit 1 two units heavy: the largest step at its carry, the least at the next} -match near -body {
    pick [run_deck injection_bank [injection_stand_in [binary 10 {1 20}]]] {step_fc least_step_fc}
} -result {21.000 -7.000}

test injection-light {bit 3 two units light: the least step at its carry, the largest at the next} -match near -body {
    pick [run_deck injection_bank [injection_stand_in [binary 10 {3 -20}]]] {step_fc least_step_fc}
} -result {21.000 -7.000}

test injection-missing-cell {a bench without its cell prints no figure} -match near -body {
    pick [run_deck injection_bank $kit_switch] $injection_figures
} -result {missing missing missing missing}

# Each bit's capacitance in pF and the summing node's own load in fF. A
# selected bit joins sum and out, an unused one ties both plates to vref.
proc feedback_stand_in {capacitances parasitic} {
    set lines [list ".subckt feedback_bank sum out vref code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss"]
    set bit 0
    foreach value $capacitances {
        lappend lines \
            "C$bit top$bit bottom$bit ${value}p" \
            "Bsum$bit sum top$bit I=V(sum,top$bit) * (V(code$bit) > 1.5 ? 1m : 1p)" \
            "Bout$bit out bottom$bit I=V(out,bottom$bit) * (V(code$bit) > 1.5 ? 1m : 1p)" \
            "Btop$bit top$bit vref I=V(top$bit,vref) * (V(code${bit}_b) > 1.5 ? 1m : 1p)" \
            "Bbottom$bit bottom$bit vref I=V(bottom$bit,vref) * (V(code${bit}_b) > 1.5 ? 1m : 1p)"
        incr bit
    }
    lappend lines "Cparasitic sum vss ${parasitic}f" ".ends"
    return [join $lines \n]
}

set feedback_figures {ratio_error_pct cf_pf off_coupling_ff sum_parasitic_ff}

test feedback-exact {an exact binary bank with 50 fF at the summing node} -match near -body {
    pick [run_deck feedback_bank [feedback_stand_in {0.5 1 2 4} 50]] $feedback_figures
} -result {0.000 2.000 0.000 50.000}

# Bits 1 to 3 are judged against their unit counts times bit 0.
test feedback-low-unit {bit 0 low makes every other bit read 1.01% high} -match near -body {
    pick [run_deck feedback_bank [feedback_stand_in {0.495 1 2 4} 0]] ratio_error_pct
} -result {1.010}

test feedback-top-bit {bit 3 2.1% heavy reads 2.1%, where a share of all four bits read 0.98%} -match near -body {
    pick [run_deck feedback_bank [feedback_stand_in {0.5 1 2 4.084} 0]] ratio_error_pct
} -result {2.100}

test feedback-bit1-first {bit 1 the most wrong, ahead of bit 2} -match near -body {
    pick [run_deck feedback_bank [feedback_stand_in {0.5 1.01 2.01 4} 0]] ratio_error_pct
} -result {1.000}

test feedback-bit2-second {bit 2 the most wrong, behind bit 1} -match near -body {
    pick [run_deck feedback_bank [feedback_stand_in {0.5 1.005 2.02 4} 0]] ratio_error_pct
} -result {1.000}

test feedback-low-before-top {bit 1 low the most wrong, ahead of bit 3 high} -match near -body {
    pick [run_deck feedback_bank [feedback_stand_in {0.5 0.99 2 4.03} 0]] ratio_error_pct
} -result {-1.000}

test feedback-past-limit {a summing-node load just past 150 fF and bit 3 just past 1%} -match near -body {
    pick [run_deck feedback_bank [feedback_stand_in {0.5 1 2 4.0404} 151]] {sum_parasitic_ff ratio_error_pct}
} -result {151.000 1.010}

test feedback-missing-cell {a bench without its cell prints no figure} -match near -body {
    pick [run_deck feedback_bank ""] $feedback_figures
} -result {missing missing missing missing}

# A conductance that falls to zero with the gate, and a step of known size
# coupled onto the hold capacitor 10 ns after the switch has opened.
proc hold_stand_in {name resistance kick} {
    return [join [list \
        ".subckt $name in out on off vdd vss" \
        "Bswitch in out I=V(in,out) * V(on) / 3 / ($resistance)" \
        "Vstep step 0 PWL(0 0 20n 0 21n 1)" \
        "Bkick kick 0 V=V(step) * ($kick)" \
        "Ckick kick out 4f" \
        ".ends"] \n]
}

proc hold_run {switch bare} {
    run_deck hold_switch [join [list [hold_stand_in hold_switch {*}$switch] [hold_stand_in hold_switch_bare {*}$bare]] \n]
}

set hold_figures {ron_kohm pedestal_mv pedestal_bare_mv}

test hold-rising {largest on-resistance and pedestal at the top level} -match near -body {
    pick [hold_run {"1k + 1k * V(in)" "V(in)"} {"1k + 1k * V(in)" "-(3 - V(in))"}] $hold_figures
} -result {3.5000 2.4975 -2.4975}

test hold-falling {largest on-resistance and pedestal at the bottom level} -match near -body {
    pick [hold_run {"1k + 1k * (3 - V(in))" "-(3 - V(in))"} {"1k + 1k * (3 - V(in))" "V(in)"}] $hold_figures
} -result {3.5000 -2.4975 2.4975}

test hold-middle {a pedestal largest at the middle level} -match near -body {
    pick [hold_run {2k "1 - abs(V(in) - 1.5)"} {2k "abs(V(in) - 1.5) - 1"}] $hold_figures
} -result {2.0000 0.9990 -0.9990}

test hold-levels {each level's pedestal in its own figure} -match near -body {
    pick [hold_run {2k "V(in)"} {2k "-V(in)"}] {pedestal_low_mv pedestal_mid_mv pedestal_high_mv pedestal_bare_low_mv}
} -result {0.4995 1.4985 2.4975 -0.4995}

# Levels run from 0.5 V to 2.5 V in steps of 0.2 V. A parabola of 1 mV at
# the ends leaves 0.6 mV at the ends and -0.4 mV at 1.5 V about its
# least-squares line, and the stand-in's 4 fF kick gives 0.999 of each.
test hold-bend-ends {a parabola bends most at the ends, positive} -match near -body {
    pick [hold_run {2k "(V(in) - 1.5) * (V(in) - 1.5)"} {2k "V(in)"}] \
        {pedestal_bend_mv pedestal_bare_bend_mv pedestal_mismatch_mv}
} -result {0.599 0.000 0.000}

test hold-bend-inverted {the inverted parabola bends most at the ends, negative} -match near -body {
    pick [hold_run {2k "V(in)"} {2k "1 - (V(in) - 1.5) * (V(in) - 1.5)"}] {pedestal_bend_mv pedestal_bare_bend_mv}
} -result {0.000 -0.599}

# A step of 1 mV at one level moves the line by 1/11 mV and tilts it by
# 0.4/4.4 mV/V, which leaves 0.8727 mV of the step, past the 0.8 mV row.
# The old three levels did not see 1.9 V at all.
test hold-bend-dip {a dip at 1.9 V alone, between the old levels} -match near -body {
    pick [hold_run {2k "abs(V(in) - 1.9) < 0.05 ? -1 : 0"} {2k "V(in)"}] pedestal_bend_mv
} -result {-0.872}

test hold-bend-bump {a bump at 1.1 V alone, on the other side of the sign pick} -match near -body {
    pick [hold_run {2k "abs(V(in) - 1.1) < 0.05 ? 1 : 0"} {2k "V(in)"}] pedestal_bend_mv
} -result {0.872}

test hold-missing-cell {a bench without the bare switch prints no figure} -match near -body {
    pick [run_deck hold_switch [hold_stand_in hold_switch 2k "V(in)"]] $hold_figures
} -result {missing missing missing}

# Mirrors with fixed errors in percent. The fold output b gains low_b below
# 0.4 V and the load output gains near_vdd within 0.45 V of VDD, so each
# sweep's ends can be told apart. The bias devices become plain resistors.
proc mirror_stand_in {error_a error_b low_b error_load near_vdd {load 1}} {
    set lines [list \
        ".subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b W=1 L=1 nf=1" "Rbias d s 100k" ".ends" \
        ".subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b W=1 L=1 nf=1" "Rbias d s 100k" ".ends" \
        ".subckt fold_mirror in out_a out_b cascode source body" \
        "Vsense in source 1" \
        "Ba out_a source I=8 * i(Vsense) * (1 + ($error_a) / 100)" \
        "Bb out_b source I=8 * i(Vsense) * (1 + ($error_b) / 100 + (V(out_b, source) < 0.4 ? ($low_b) / 100 : 0))" \
        ".ends"]
    if {$load} {
        lappend lines ".subckt load_mirror in out cascode source body" \
            "Vsense source in 1" \
            "Bl source out I=i(Vsense) * (1 + ($error_load) / 100 + (V(source, out) < 0.45 ? ($near_vdd) / 100 : 0))" \
            ".ends"
    }
    return [join $lines \n]
}

set mirror_figures {fold_error_pct fold_signed_pct load_error_pct load_signed_pct fold_mid_pct load_mid_pct}

test mirror-a-worse {output a the worse, low} -match near -body {
    pick [run_deck mirror_ratio [mirror_stand_in -0.7 0.3 0 0.3 0]] $mirror_figures
} -result {0.700 -0.700 0.300 0.300 -0.700 0.300}

test mirror-b-worse {output b the worse, low} -match near -body {
    pick [run_deck mirror_ratio [mirror_stand_in 0.3 -0.7 0 -0.3 0]] {fold_error_pct fold_signed_pct load_signed_pct}
} -result {0.700 -0.700 -0.300}

test mirror-high {output a the worse, high} -match near -body {
    pick [run_deck mirror_ratio [mirror_stand_in 0.7 -0.3 0 0 0]] {fold_error_pct fold_signed_pct}
} -result {0.700 0.700}

test mirror-fold-low-end {an error only below 0.4 V counts for the fold mirror} -match near -body {
    pick [run_deck mirror_ratio [mirror_stand_in 0 0.3 1.2 0 0]] {fold_error_pct fold_signed_pct fold_mid_pct}
} -result {1.500 1.500 0.300}

test mirror-load-low-end {an error only within 0.5 V of VDD does not count for the load mirror} -match near -body {
    pick [run_deck mirror_ratio [mirror_stand_in 0 0 0 0.3 2]] {load_error_pct load_signed_pct}
} -result {0.300 0.300}

test mirror-past-limit {a fold error just past 1%} -match near -body {
    pick [run_deck mirror_ratio [mirror_stand_in 1.01 0 0 0 0]] fold_error_pct
} -result {1.010}

test mirror-missing-cell {a bench without the load mirror prints no figure} -match near -body {
    pick [run_deck mirror_ratio [mirror_stand_in 0 0 0 0 0 0]] $mirror_figures
} -result {missing missing missing missing missing missing}

finish bench_logic
