package require tcltest
namespace import tcltest::test tcltest::cleanupTests
tcltest::configure -verbose {fail error}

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

test feedback-low-bit {bit 0 the most wrong, low} -match near -body {
    pick [run_deck feedback_bank [feedback_stand_in {0.495 1 2 4} 0]] ratio_error_pct
} -result {-0.933}

# The bits' errors weighted by their units add up to zero, so bit 3 can never
# be the most wrong; bit 2 is the most wrong one on the other side of the pick.
test feedback-high-bit {bit 2 the most wrong, high} -match near -body {
    pick [run_deck feedback_bank [feedback_stand_in {0.5 1 2.02 4} 0]] ratio_error_pct
} -result {0.731}

test feedback-middle {bit 1 the most wrong} -match near -body {
    pick [run_deck feedback_bank [feedback_stand_in {0.5 1.012 2 4} 0]] ratio_error_pct
} -result {1.038}

test feedback-past-limit {a summing-node load just past 150 fF} -match near -body {
    pick [run_deck feedback_bank [feedback_stand_in {0.5 1 2 4} 151]] sum_parasitic_ff
} -result {151.000}

test feedback-missing-cell {a bench without its cell prints no figure} -match near -body {
    pick [run_deck feedback_bank ""] $feedback_figures
} -result {missing missing missing missing}

proc hold_stand_in {name kick} {
    return [join [list \
        ".subckt $name in out on off vdd vss" \
        "Bswitch in out I=V(in,out) * V(on) / 3 / 2k" \
        "Vstep step 0 PWL(0 0 20n 0 21n 1)" \
        "Bkick kick 0 V=V(step) * ($kick)" \
        "Ckick kick out 4f" \
        ".ends"] \n]
}

test hold-bend-down {a pedestal that dips at mid range bends negative} -match near -body {
    pick [run_deck hold_switch [join [list [hold_stand_in hold_switch "(V(in) - 1.5) * (V(in) - 1.5)"] \
        [hold_stand_in hold_switch_bare "V(in)"]] \n]] {pedestal_bend_mv pedestal_bare_bend_mv pedestal_mismatch_mv}
} -result {-0.999 0.000 0.000}

test hold-bend-up {a pedestal that peaks at mid range bends positive} -match near -body {
    pick [run_deck hold_switch [join [list [hold_stand_in hold_switch "V(in)"] \
        [hold_stand_in hold_switch_bare "1 - (V(in) - 1.5) * (V(in) - 1.5)"]] \n]] {pedestal_bend_mv pedestal_bare_bend_mv}
} -result {0.000 0.999}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
cleanupTests
set handle [open build/tests/bench_logic.result w]
puts $handle "$passed $failed"
close $handle
