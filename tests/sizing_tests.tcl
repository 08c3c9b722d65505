source tests/setup.tcl
source sizing/run.tcl
set sizing::root sizing
source sizing/devices.tcl
source sizing/budget.tcl
source sizing/choices.tcl
source sizing/ota.tcl
source sizing/targets.tcl
source sizing/study.tcl
set sizing::bank_netlist build/extracted/injection_bank.spice

set folder build/tests/sizing
file delete -force $folder
file mkdir $folder
set sizing::build $folder
set sizing::jobs 2

set conditions [sizing::conditions signoff/column.limits.toml]

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# kT/C

test sizing-kt-over-c {kT/C of 4 pF at 300 K within 1% of sqrt(k T / C)} {
    # sqrt(1.380649e-23 J/K x 300 K / 4e-12 F) = 32.2 uV
    set hand [expr {sqrt(1.380649e-23 * 300 / 4e-12)}]
    list [near $hand 32.2e-6 0.002] [near [sizing::kt_over_c 300 4e-12] $hand 0.01]
} {1 1}

test sizing-sampled-charge {two samples of 4 pF through 2 pF within 1% of the hand charge} {
    # Two independent samples add their powers, so sqrt(2) x 32.2 uV
    # on 2 pF, over 1.602176634e-19 C, is 568 electrons.
    set volts [expr {sqrt(1.380649e-23 * 300 / 4e-12)}]
    set hand [expr {sqrt(2) * $volts * 2e-12 / 1.602176634e-19}]
    list [near $hand 568 0.002] [near [sizing::sampled_charge 300 4e-12 2e-12] $hand 0.01]
} {1 1}

# noise referral

# Rows as refer_spectrum reads them, 20 a decade from 1 Hz to 1 GHz: a
# white input density with an optional 1/f corner, the noise gain
# Csum / Cf, and the hold's RC pole on the output only.
proc spectrum {white corner gain resistance capacitance} {
    set pole [expr {1 / (2 * acos(-1) * $resistance * $capacitance)}]
    set rows {}
    for {set point 0} {$point <= 180} {incr point} {
        set frequency [expr {10 ** ($point / 20.0)}]
        set input [expr {$white * sqrt(1 + $corner / $frequency)}]
        set output [expr {$input * $gain / sqrt(1 + ($frequency / $pole) ** 2)}]
        lappend rows [dict create frequency $frequency onoise_spectrum $output inoise_spectrum $input]
    }
    return $rows
}

# 10 nV/rtHz over the noise bandwidth pi/2 x 606 kHz of 74 kOhm and
# 3.55 pF, times Csum / q for the charge, times sqrt(2) because the two
# samples 9 us apart are uncorrelated after an RC of 263 ns.
set pole [expr {1 / (2 * acos(-1) * 74e3 * 3.55e-12)}]
set hand_white [expr {10e-9 * sqrt(acos(-1) / 2 * $pole) * 16e-12 / 1.602176634e-19 * sqrt(2)}]

test sizing-refer-white {white electrons of a white spectrum within 10% of the hand figure} {
    lassign [sizing::refer_spectrum [spectrum 10e-9 0 8.0 74e3 3.55e-12] 2e-12 9e-6] white flicker input
    puts "white noise: refer_spectrum $white e, hand $hand_white e, flicker $flicker e"
    list [near $white $hand_white 0.1] [near $input 10e-9 0.01]
} {1 1}

test sizing-refer-flicker {a 10 kHz flicker corner leaves the white figure and adds flicker} {
    lassign [sizing::refer_spectrum [spectrum 10e-9 1e4 8.0 74e3 3.55e-12] 2e-12 9e-6] white flicker input
    puts "with a 10 kHz corner: white $white e, flicker $flicker e"
    list [near $white $hand_white 0.1] [expr {$flicker > 0}]
} {1 1}

# gm/Id on ngspice

# Second route: the drain current of the same device at the table's gate
# voltage and 5 mV either side, in a deck of our own.
test sizing-gmid-difference {the table's gm/Id within 5% of a difference of operating points} {
    set condition [sizing::condition $conditions tt_3.3]
    set run [sizing::device_run n $condition 1]
    set decks [dict filter [sizing::device_decks [list $condition]] key $run]
    set folders [sizing::run_decks $decks]
    set rows [sizing::device_table n $condition 1 [dict get $folders $run]]
    set row {}
    foreach candidate $rows {
        if {$row eq "" || abs([dict get $candidate density] - 1.0) < abs([dict get $row density] - 1.0)} {
            set row $candidate
        }
    }
    set gate [dict get $row gate]
    set template [sizing::read_file tests/cases/sizing_gm_difference.sp]
    set deck [sizing::fill $template [list @header@ [sizing::header $condition] @type@ n \
        @width@ $sizing::table_width @length@ 1 @drain@ [expr {[dict get $condition vdd] / 2}] \
        @gate@ $gate @low@ [expr {$gate - 0.005}] @high@ [expr {$gate + 0.005}]]]
    set folders [sizing::run_decks [dict create gm_difference $deck]]
    set found [sizing::figures [sizing::read_file [file join [dict get $folders gm_difference] run.log]]]
    set low [sizing::figure $found current_low gm_difference]
    set high [sizing::figure $found current_high gm_difference]
    set middle [sizing::figure $found current_middle gm_difference]
    set difference [expr {($high - $low) / 0.01 / $middle}]
    puts "gm/Id at $gate V, [format %.3g [dict get $row density]] uA/um: table [dict get $row gmid], difference $difference"
    list [llength [dict keys $decks]] [near $difference [dict get $row gmid] 0.05]
} {1 1}

# targets just past their limits

test sizing-targets-past {every target flags a figure 0.2% past its limit} {
    set flagged {}
    dict for {name target} $sizing::targets {
        set limit [dict get $target limit]
        set sense [dict get $target sense]
        set past [expr {$sense eq "min" ? $limit * 0.998 : $limit * 1.002}]
        lappend flagged $name [sizing::judge $past $limit $sense]
    }
    lsort -unique [dict values $flagged]
} {unmet}

test sizing-targets-at {every target passes a figure at its limit} {
    set judged {}
    dict for {name target} $sizing::targets {
        lappend judged $name [sizing::judge [dict get $target limit] [dict get $target limit] [dict get $target sense]]
    }
    lsort -unique [dict values $judged]
} {met}

test sizing-targets-count {every target of the plan is judged above} {
    dict size $sizing::targets
} {20}

# Every target at its limit in each of its conditions, with some values
# replaced; returns the verdict, value and condition of the targets named.
proc judged {order changes names} {
    set figures [dict create]
    dict for {name target} $sizing::targets {
        foreach place [sizing::target_conditions $order [dict get $target where]] {
            dict set figures $name $place [dict get $target limit]
        }
    }
    foreach {name place value} $changes {
        dict set figures $name $place $value
    }
    set verdicts [sizing::judge_targets $order $figures]
    set result {}
    foreach name $names {
        set verdict [dict get $verdicts $name]
        lappend result $name [dict get $verdict verdict] [format %.6g [dict get $verdict value]] \
            [dict get $verdict condition]
    }
    return $result
}

test sizing-judge-targets-limits {all targets met with every figure at its limit} {
    lsort -unique [lmap {name verdict value place} [judged $conditions {} [dict keys $sizing::targets]] {
        set verdict
    }]
} {met}

test sizing-judge-targets-past {pair gm 0.2% short and OTA current 0.2% over are unmet} {
    judged $conditions {pair_gm ss_hot_3.3 499e-6 ota_current ff_cold_3.3 170.34e-6} {pair_gm ota_current}
} {pair_gm unmet 0.000499 ss_hot_3.3 ota_current unmet 0.00017034 ff_cold_3.3}

test sizing-judge-targets-within {pair gm and OTA current just inside at one condition leave the first at the limit worst} {
    judged $conditions {pair_gm ss_hot_3.3 501e-6 ota_current ff_cold_3.3 169.66e-6} {pair_gm ota_current}
} {pair_gm met 0.0005 ss_hot_3.0 ota_current met 0.00017 tt_3.0}

# worst of unequal figures

test sizing-worst-least {the least of two, in both orders} {
    list [sizing::worst {ss_hot_3.0 480e-6 ss_hot_3.3 520e-6} least] \
        [sizing::worst {ss_hot_3.3 520e-6 ss_hot_3.0 480e-6} least]
} {{ss_hot_3.0 480e-6} {ss_hot_3.0 480e-6}}

test sizing-worst-greatest {the greatest of two, in both orders} {
    list [sizing::worst {ss_hot_3.0 480e-6 ss_hot_3.3 520e-6} greatest] \
        [sizing::worst {ss_hot_3.3 520e-6 ss_hot_3.0 480e-6} greatest]
} {{ss_hot_3.3 520e-6} {ss_hot_3.3 520e-6}}

test sizing-worst-unknown-sense {a sense other than least or greatest} {
    refusal {sizing::worst {ss_hot_3.0 1 ss_hot_3.3 2} largest}
} {unknown sense largest}

# pair_gm takes the least and white_noise the greatest over two conditions
set unequal {pair_gm ss_hot_3.0 480e-6 pair_gm ss_hot_3.3 520e-6
    white_noise ss_hot_3.0 7e-9 white_noise ss_hot_3.3 10e-9}
set swapped {pair_gm ss_hot_3.0 520e-6 pair_gm ss_hot_3.3 480e-6
    white_noise ss_hot_3.0 10e-9 white_noise ss_hot_3.3 7e-9}

test sizing-judge-worst-first {worst pair gm at 3.0 V and noise at 3.3 V, conditions in file order} {
    judged $conditions $unequal {pair_gm white_noise}
} {pair_gm unmet 0.00048 ss_hot_3.0 white_noise unmet 1e-08 ss_hot_3.3}

test sizing-judge-worst-reversed {the same with the conditions reversed} {
    judged [lreverse $conditions] $unequal {pair_gm white_noise}
} {pair_gm unmet 0.00048 ss_hot_3.0 white_noise unmet 1e-08 ss_hot_3.3}

test sizing-judge-worst-swapped {the figures swapped between the conditions} {
    judged $conditions $swapped {pair_gm white_noise}
} {pair_gm unmet 0.00048 ss_hot_3.3 white_noise unmet 1e-08 ss_hot_3.0}

test sizing-judge-worst-swapped-reversed {swapped figures with the conditions reversed} {
    judged [lreverse $conditions] $swapped {pair_gm white_noise}
} {pair_gm unmet 0.00048 ss_hot_3.3 white_noise unmet 1e-08 ss_hot_3.0}

test sizing-judge-missing-place {a target without a figure at one of its conditions} {
    refusal {
        set figures [dict create]
        dict for {name target} $sizing::targets {
            foreach place [sizing::target_conditions $conditions [dict get $target where]] {
                dict set figures $name $place [dict get $target limit]
            }
        }
        dict unset figures white_noise ff_hot_3.0
        sizing::judge_targets $conditions $figures
    }
} {target white_noise has no figure at ff_hot_3.0}

# missing and garbled input

test sizing-table-good {a well-formed table reads} {
    set rows [sizing::read_table tests/cases/sizing_table_good.txt]
    list [llength $rows] [dict get [lindex $rows 1] current]
} {3 1.60000000e-06}

test sizing-table-missing {a table that is not there} {
    refusal {sizing::read_table tests/cases/sizing_table_missing.txt}
} {no file tests/cases/sizing_table_missing.txt}

test sizing-table-text {a word in place of a number} {
    refusal {sizing::read_table tests/cases/sizing_table_text.txt}
} {table tests/cases/sizing_table_text.txt: 'open' under current is no number}

test sizing-table-nan {a NaN in place of a number} {
    refusal {sizing::read_table tests/cases/sizing_table_nan.txt}
} {table tests/cases/sizing_table_nan.txt: 'nan' under current is no number}

test sizing-table-short-row {a row short of its last column} {
    refusal {sizing::read_table tests/cases/sizing_table_short_row.txt}
} {table tests/cases/sizing_table_short_row.txt: row '6.20000000e-01  1.60000000e-06' does not match its names}

test sizing-table-names-only {a table of names and no rows} {
    refusal {sizing::read_table tests/cases/sizing_table_names.txt}
} {table tests/cases/sizing_table_names.txt has no rows}

test sizing-figures-text {a figure line whose value is a word} {
    refusal {sizing::figures "gain = 84.2\nname = abc\n"}
} {unparsed figure line 'name = abc'}

test sizing-run-undefined-model {a deck whose device has no model} {
    refusal {sizing::run_decks [dict create undefined_model [sizing::read_file tests/cases/sizing_undefined_model.sp]]}
} {ngspice failed in undefined_model}

test sizing-run-no-end {a deck that never prints its closing line} {
    refusal {sizing::run_decks [dict create no_end [sizing::read_file tests/cases/sizing_no_end.sp]]}
} "run no_end stopped early, see $folder/runs/no_end/run.log"

test sizing-refer-nan {a NaN noise density} {
    set rows [spectrum 10e-9 0 8.0 74e3 3.55e-12]
    lset rows 100 [dict replace [lindex $rows 100] onoise_spectrum nan]
    refusal {sizing::refer_spectrum $rows 2e-12 9e-6}
} {onoise_spectrum at 100000.0 Hz is nan, which is no noise contribution}

test sizing-refer-negative {a negative noise density} {
    set rows [spectrum 10e-9 0 8.0 74e3 3.55e-12]
    lset rows 120 [dict replace [lindex $rows 120] inoise_spectrum -1e-8]
    refusal {sizing::refer_spectrum $rows 2e-12 9e-6}
} {inoise_spectrum at 1000000.0 Hz is -1e-8, which is no noise contribution}

# An exponential step of 1 V with tau 100 ns from 1 us, sampled every
# 2 ns to 12 us, or a ramp of 1 V over the same run.
proc waveform {shape} {
    set rows {}
    for {set sample 0} {$sample <= 6000} {incr sample} {
        set time [expr {$sample * 2e-9}]
        set after [expr {max(0.0, $time - 1e-6)}]
        set value [switch -- $shape {
            exponential { expr {0.5 + 1 - exp(-$after / 100e-9)} }
            ramp { expr {0.5 + $after / 11e-6} }
        }]
        lappend rows [dict create time $time v(out) $value]
    }
    return $rows
}

test sizing-settle-never {a ramp that never settles} {
    refusal {sizing::settle_time [waveform ramp] v(out) 1e-6 1.0}
} {v(out) never settles within the run}

test sizing-line-two-points {a line fit of two outputs} {
    refusal {sizing::line_deviation {0.5 2.5} {0 1e-3} 2.0}
} {a line fit needs at least three outputs with one error each}

test sizing-line-uneven {a line fit with one error short} {
    refusal {sizing::line_deviation {0.5 1.5 2.5} {0 1e-3} 2.0}
} {a line fit needs at least three outputs with one error each}

# line deviation and linearity

set outputs {0.5 0.7 0.9 1.1 1.3 1.5 1.7 1.9 2.1 2.3 2.5}

# The bow a 4 t (1 - t) over t = 0 ... 1 in tenths has mean 0.6 a and a
# flat fit line, so the ends lie 0.6 a below it: 1 mV gives 0.03% of 2 V.
test sizing-line-bow {a parabolic bow of 1 mV over 11 outputs} {
    set errors [lmap t {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0} {expr {1e-3 * 4 * $t * (1 - $t)}}]
    near [sizing::line_deviation $outputs $errors 2.0] 0.03 1e-9
} {1}

test sizing-line-tilted-bow {the same bow on a tilted line} {
    set errors [lmap t {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0} {expr {1e-3 * 4 * $t * (1 - $t) + 5e-3 * $t}}]
    near [sizing::line_deviation $outputs $errors 2.0] 0.03 1e-9
} {1}

test sizing-linearity-flat {a flat gain bends nothing} {
    expr {abs([sizing::linearity_estimate $outputs [lrepeat 11 80] [expr {1 / 6.0}] 2.0]) < 1e-9}
} {1}

# 1/A is 1e-4 (80 dB) up to 1.3 V, 5.5e-4 at 1.5 V and 1e-3 (60 dB) above,
# so the trapezoids bend the summing node by d = 4.5e-4 about a mean
# slope, each side of 1.5 V, in a V of heights 0, d h / 2, 3 d h / 2 ...
# 9 d h / 2 with h = 0.2 V. Its mean 25/11 d h is the largest residual,
# 2.045e-4 V, which is 1.227 mV at the output for beta 1/6, 0.06136% of 2 V.
test sizing-linearity-kink {a gain step from 80 dB to 60 dB at 1.5 V} {
    set gains [concat [lrepeat 5 80] [expr {-20 * log10(5.5e-4)}] [lrepeat 5 60]]
    near [sizing::linearity_estimate $outputs $gains [expr {1 / 6.0}] 2.0] 0.06136 0.001
} {1}

# settling

# gm 1 mS, beta 0.1, 7 pF load, 3.55 pF hold, 100 uA, 25 kOhm, 1 V step:
# tau = 7 pF / 0.1 mS = 70 ns; slew = 100 uA / 10.55 pF = 9.479 V/us,
# slewing 105.5 ns - 70 ns = 35.5 ns; the linear part starts from
# 9.479 V/us x 70 ns = 0.6635 V and takes 70 ns x ln(663.5) = 454.8 ns;
# the slow mode has 3.55 pF x (25 kOhm + 10 kOhm) = 124.25 ns, starts at
# 1 / (1 + 2.5) = 0.2857 and takes 124.25 ns x ln(285.7) = 702.6 ns.
test sizing-settling-estimate {slewing, linear and slow-mode times within 1% of hand arithmetic} {
    set estimate [sizing::settling_estimate 1e-3 100e-6 0.1 7e-12 3.55e-12 25e3 1.0]
    list [near [dict get $estimate slewing] 35.5e-9 0.01] [near [dict get $estimate linear] 454.8e-9 0.01] \
        [near [dict get $estimate slow] 702.6e-9 0.01] [near [dict get $estimate start] 0.2857 0.01] \
        [near [dict get $estimate total] 738.1e-9 0.01]
} {1 1 1 1 1}

# 0.1% of 1 V is reached at tau ln(1000) = 690.8 ns after the step.
test sizing-settle-time {an exponential settles within one 2 ns sample of tau ln(1000)} {
    set time [sizing::settle_time [waveform exponential] v(out) 1e-6 1.0]
    puts "settle time [format %.4g $time] s against [format %.4g [expr {100e-9 * log(1000)}]] s"
    expr {abs($time - 100e-9 * log(1000)) <= 2e-9}
} {1}

# Two exponential steps of 1 V from 1 us, one on each column, with time
# constants given in ns.
proc two_columns {out hold} {
    set rows {}
    for {set sample 0} {$sample <= 6000} {incr sample} {
        set time [expr {$sample * 2e-9}]
        set after [expr {max(0.0, $time - 1e-6)}]
        lappend rows [dict create time $time \
            v(out) [expr {1.5 - exp(-$after / ($out * 1e-9))}] \
            v(hold) [expr {1.5 - exp(-$after / ($hold * 1e-9))}]]
    }
    return $rows
}

test sizing-settled-hold-later {the hold capacitor settling later is taken} {
    expr {abs([sizing::settled [two_columns 100 200] 1e-6 1.0] - 200e-9 * log(1000)) <= 2e-9}
} {1}

test sizing-settled-output-later {the output settling later is taken} {
    expr {abs([sizing::settled [two_columns 200 100] 1e-6 1.0] - 200e-9 * log(1000)) <= 2e-9}
} {1}

# the gain profile's least figures

set profile_levels {0.5 0.7 1.5 2.3 2.5}

test sizing-profile-low-middle {the least middle gain at 2.3 V, the least end at 0.5 V} {
    sizing::profile_figures $profile_levels {gains {61 85 90 79 70} ugfs {8e6 9e6 9.5e6 9.7e6 9.9e6}
        margins {70 66 65 64 63}}
} {gain_middle 79 gain_ends 61 ugf 8e6 phase_margin 63}

test sizing-profile-swapped {the same figures in the opposite order} {
    sizing::profile_figures $profile_levels {gains {70 79 90 85 61} ugfs {9.9e6 9.7e6 9.5e6 9e6 8e6}
        margins {63 64 65 66 70}}
} {gain_middle 79 gain_ends 61 ugf 8e6 phase_margin 63}

test sizing-profile-no-ends {output levels that miss both ends} {
    refusal {sizing::profile_figures {0.7 1.5 2.3} {gains {80 90 80} ugfs {1 2 3} margins {60 61 62}}}
} {the output levels reach neither the middle nor the ends of the range}

# mirror error

# 3 x 10 /V x 5 mV um / sqrt(20 um^2) x sqrt(1/4 + 1/8) = 3 x 10 x 1.118 mV
# x 0.6124 = 2.054%
test sizing-mirror-error {the 3 sigma ratio error of a 4 to 8 mirror} {
    near [sizing::mirror_error 5e-3 20 4 8 10] 2.054 0.001
} {1}

test sizing-mirror-error-swapped {the same with reference and output swapped} {
    near [sizing::mirror_error 5e-3 20 8 4 10] 2.054 0.001
} {1}

# corners of the limits file

test sizing-corners-good {the limits file reads five corners} {
    llength [sizing::corners signoff/column.limits.toml]
} {5}

test sizing-corners-temp-word {a corner whose temperature is a word} {
    refusal {sizing::corners tests/cases/sizing_corner_temp_word.toml}
} {corner tt_hot of tests/cases/sizing_corner_temp_word.toml has temp 'hot', which is no number}

test sizing-corners-temp-unit {a corner whose temperature carries a unit} {
    refusal {sizing::corners tests/cases/sizing_corner_temp_unit.toml}
} {corner tt of tests/cases/sizing_corner_temp_unit.toml has temp '27C', which is no number}

test sizing-corners-vdd-word {a corner whose supply is a word} {
    refusal {sizing::corners tests/cases/sizing_corner_vdd_word.toml}
} {corner tt of tests/cases/sizing_corner_vdd_word.toml has vdd 'high', which is no number}

# pair fingers

# A table whose gm/Id falls as 30 - D with the density D in uA/um. With
# 10 uA in fingers 1 um wide, D = 10 / n and gm = 300 uS - 100 uS / n,
# so n = 1, 20, 21, 63, 64 and 65 give 200, 295, 295.24, 298.413,
# 298.438 and 298.462 uS.
proc falling_table {} {
    lmap density {0.1 0.2 0.5 1 2 5 10 12} {dict create density $density gmid [expr {30.0 - $density}]}
}

test sizing-pair-fingers-one {a limit that one finger meets} {
    sizing::pair_fingers_needed [falling_table] 10 1 150e-6
} {1}

test sizing-pair-fingers-middle {a limit between 20 and 21 fingers} {
    sizing::pair_fingers_needed [falling_table] 10 1 295.1e-6
} {21}

test sizing-pair-fingers-last {a limit between 63 and 64 fingers} {
    sizing::pair_fingers_needed [falling_table] 10 1 298.425e-6
} {64}

test sizing-pair-fingers-past {a limit between 64 and 65 fingers} {
    sizing::pair_fingers_needed [falling_table] 10 1 298.45e-6
} {0}

# the worse mirror

test sizing-worse-mirror-tail {the tail worse, in both orders} {
    list [sizing::worse_mirror {sink 1.5 tail 3.2}] [sizing::worse_mirror {tail 3.2 sink 1.5}]
} {{tail 3.2} {tail 3.2}}

test sizing-worse-mirror-sink {the sink worse, in both orders} {
    list [sizing::worse_mirror {sink 3.2 tail 1.5}] [sizing::worse_mirror {tail 1.5 sink 3.2}]
} {{sink 3.2} {sink 3.2}}

test sizing-worse-mirror-empty {no mirror at all} {
    refusal {sizing::worse_mirror {}}
} {no mirror error to compare}

test sizing-worse-mirror-nan {a NaN mirror error} {
    refusal {sizing::worse_mirror {sink 1.5 tail nan}}
} {mirror error of tail is nan, which is no number}

test sizing-worse-mirror-word {a word in place of a mirror error} {
    refusal {sizing::worse_mirror {sink abc tail 3.2}}
} {mirror error of sink is abc, which is no number}

# the hold choice

# The smaller of the noise and settling margins decides. Against 1500 e
# and 4 us, 4pF at 1200 e and 3 us keeps 0.2 and 8pF at 1000 e and
# 3.5 us keeps 0.125. With 4pF at 1400 e and 2 us and 8pF at 1000 e and
# 3 us, they keep 0.067 and 0.25.
test sizing-choose-hold-settling {the option with the greater settling margin, in both orders} {
    list [sizing::choose_hold {4pF {noise 1200 settle 3e-6} 8pF {noise 1000 settle 3.5e-6}} 1500 4e-6] \
        [sizing::choose_hold {8pF {noise 1000 settle 3.5e-6} 4pF {noise 1200 settle 3e-6}} 1500 4e-6]
} {4pF 4pF}

test sizing-choose-hold-noise {the option with the greater noise margin, in both orders} {
    list [sizing::choose_hold {4pF {noise 1400 settle 2e-6} 8pF {noise 1000 settle 3e-6}} 1500 4e-6] \
        [sizing::choose_hold {8pF {noise 1000 settle 3e-6} 4pF {noise 1400 settle 2e-6}} 1500 4e-6]
} {8pF 8pF}

test sizing-choose-hold-tie {equal options give the first, in both orders} {
    list [sizing::choose_hold {4pF {noise 1200 settle 3e-6} 8pF {noise 1200 settle 3e-6}} 1500 4e-6] \
        [sizing::choose_hold {8pF {noise 1200 settle 3e-6} 4pF {noise 1200 settle 3e-6}} 1500 4e-6]
} {4pF 8pF}

test sizing-choose-hold-noise-past {noise 1 e past the limit against 1 e inside, in both orders} {
    list [sizing::choose_hold {4pF {noise 1501 settle 2e-6} 8pF {noise 1499 settle 2e-6}} 1500 4e-6] \
        [sizing::choose_hold {8pF {noise 1499 settle 2e-6} 4pF {noise 1501 settle 2e-6}} 1500 4e-6]
} {8pF 8pF}

test sizing-choose-hold-settle-past {settling 10 ns past the limit against 10 ns inside, in both orders} {
    list [sizing::choose_hold {4pF {noise 1000 settle 4.01e-6} 8pF {noise 1000 settle 3.99e-6}} 1500 4e-6] \
        [sizing::choose_hold {8pF {noise 1000 settle 3.99e-6} 4pF {noise 1000 settle 4.01e-6}} 1500 4e-6]
} {8pF 8pF}

test sizing-choose-hold-missing {an option without its settling figure} {
    refusal {sizing::choose_hold {4pF {noise 1200 settle 3e-6} 8pF {noise 1000}} 1500 4e-6}
} {hold option 8pF has no settle figure}

test sizing-choose-hold-word {a word in place of a noise figure} {
    refusal {sizing::choose_hold {4pF {noise low settle 3e-6} 8pF {noise 1000 settle 3.5e-6}} 1500 4e-6}
} {hold option 4pF has no noise figure}

test sizing-choose-hold-empty {no option at all} {
    refusal {sizing::choose_hold {} 1500 4e-6}
} {no hold option to choose from}

# the resistor's temperature factor

# 1 - 1.47e-3 x 60 + 2.7e-6 x 3600 = 0.92152 at 85 C, and
# 1 + 1.47e-3 x 45 + 2.7e-6 x 2025 = 1.07162 at -20 C
test sizing-temperature-factor {the body's factor at 85 C and -20 C within 0.01%} {
    list [near [sizing::temperature_factor 85] 0.92152 1e-4] [near [sizing::temperature_factor -20] 1.07162 1e-4]
} {1 1}

test sizing-temperature-word {a word in place of a temperature} {
    refusal {sizing::temperature_factor hot}
} {temperature hot is no number}

# the bus line and the noise total

# kT at 358.15 K is 4.9448e-21 J, and over Cb 2 pF its root is 49.72 uV.
# Two samples make that 70.32 uV, or 877.8 electrons through Cf 2 pF. The
# buffer's noise raises it by sqrt(1 + 1.5) to 1387.9 electrons, and
# Cb / (Cs + Cb) with Cs 4 pF passes a third of it, 462.6 electrons.
test sizing-bus-charge {the bus line with the buffer's noise within 1% of the hand charge} {
    list $sizing::buffer_noise [near [sizing::bus_charge 358.15 4e-12 2e-12 2e-12] 462.6 0.01]
} {1.5 1}

test sizing-noise-terms-total {the total is the root sum of the five terms} {
    set terms [sizing::noise_terms 358.15 4e-12 2e-12 650 300]
    set sum 0.0
    foreach key {hold white flicker bus mux} {
        set sum [expr {$sum + [dict get $terms $key] ** 2}]
    }
    list [lsort [dict keys $terms]] [near [dict get $terms total] [expr {sqrt($sum)}] 1e-12]
} {{bus flicker hold mux total white} 1}

test sizing-noise-terms-word {a word in place of the white term} {
    refusal {sizing::noise_terms 358.15 4e-12 2e-12 abc 300}
} {a noise term is abc, which is no noise contribution}

# node levels of the start deck

test sizing-off-rails-inside {levels just inside both rails pass} {
    refusal {sizing::off_rails {start_offset 1e-4 level_fold_a -0.09 level_top_a 3.39} 3.3 start_tt_3.3}
} {accepted}

test sizing-off-rails-high {nodes 0.2 V and 0.11 V above the supply} {
    list [refusal {sizing::off_rails {level_fold_a 0.3 level_top_a 3.5} 3.3 start_tt_3.3}] \
        [refusal {sizing::off_rails {level_fold_a 0.3 level_top_a 3.41} 3.3 start_tt_3.3}]
} {{start_tt_3.3 solved with top_a at 3.5 V, outside the supply} {start_tt_3.3 solved with top_a at 3.41 V, outside the supply}}

test sizing-off-rails-low {a node 0.11 V below ground} {
    refusal {sizing::off_rails {level_fold_a -0.11 level_top_a 3.05} 3.3 start_tt_3.3}
} {start_tt_3.3 solved with fold_a at -0.11 V, outside the supply}

test sizing-off-rails-none {figures without any node level} {
    refusal {sizing::off_rails {start_offset 1e-4} 3.3 start_tt_3.3}
} {start_tt_3.3 printed no node levels}

# the gain curve of the gain deck

proc gain_rows {gains} {
    set rows {}
    foreach frequency {100 1e3 1e4 1e5 1e6} gain $gains {
        lappend rows [dict create frequency $frequency gain_db $gain]
    }
    return $rows
}

test sizing-falling-gain {a gain that only falls passes, a rise below 1 kHz is left alone} {
    list [refusal {sizing::falling_gain [gain_rows {80 80.4 80.3 60 40}] gain_run}] \
        [refusal {sizing::falling_gain [gain_rows {70 80 80 60 40}] gain_run}]
} {accepted accepted}

test sizing-falling-gain-rise {rises of 0.6 dB and of 20 dB above 1 kHz} {
    list [refusal {sizing::falling_gain [gain_rows {80 80 79 79.6 40}] gain_run}] \
        [refusal {sizing::falling_gain [gain_rows {80 80 60 80 40}] gain_run}]
} {{gain_run: the gain rises to 79.6 dB at 1e5 Hz} {gain_run: the gain rises to 80 dB at 1e5 Hz}}

test sizing-falling-gain-within {a rise of 0.4 dB above 1 kHz passes} {
    refusal {sizing::falling_gain [gain_rows {80 80 79 79.4 40}] gain_run}
} {accepted}

test sizing-falling-gain-missing {a curve without its gain column, and one below 1 kHz only} {
    list [refusal {sizing::falling_gain {{frequency 1e4 phase 80}} gain_run}] \
        [refusal {sizing::falling_gain {{frequency 10 gain_db 80} {frequency 100 gain_db 80}} gain_run}]
} {{gain_run wrote no gain_db} {gain_run wrote no gain above 1 kHz}}

test sizing-internal-nodes {the nodes of three device lines that are no ports} {
    sizing::internal_nodes [join {
        ".subckt cell in out vdd vss"
        "XM1 mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1"
        "XM2 out mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1"
        "XR1 mid tap vss sky130_fd_pr__res_xhigh_po W=1.41 L=10"
        ".ends cell"} \n]
} {mid tap}

file mkdir build/tests
sizing::passives $conditions

# Runs a script with some counts changed and gives the chosen ones back.
proc with_counts {counts script} {
    set chosen $sizing::counts
    set sizing::counts [dict merge $chosen $counts]
    try {
        uplevel 1 $script
    } finally {
        set sizing::counts $chosen
    }
}

# the tail's share

# 60 uA of sinks under an 80 uA tail, whose bias replicas come out whole. The
# NMOS cascodes keep the 160 um of width that they had at 40 um fingers.
set short_sinks {tail 16 sink 12 cascode_n 8 cascode_p 8 source_p 8 guard 0}

test sizing-netlist-tail-fours {a tail of 14 fingers} {
    refusal {with_counts {tail 14} {sizing::ota_netlist}}
} {the tail has 14 fingers, which is no multiple of four}

test sizing-netlist-quarter {a quarter of 16 tail fingers is 4 device lines, the whole tail 16} {
    with_counts $short_sinks {
        lmap share {0.25 1} {llength [regexp -all -line -inline {^Xtail_\d+ } [sizing::ota_netlist $share]]}
    }
} {4 16}

test sizing-netlist-fraction {a share of 16 fingers that leaves a fraction} {
    refusal {with_counts $short_sinks {sizing::ota_netlist 0.3}}
} {16 tail fingers give no whole number at a share of 0.3}

test sizing-netlist-counts-back {the chosen counts come back after a refusal} {
    set chosen $sizing::counts
    refusal {with_counts {tail 14} {sizing::ota_netlist}}
    expr {$sizing::counts eq $chosen}
} {1}

# the resistor's companion noise

# sqrt(4 k T R) = sqrt(4 x 1.380649e-23 J/K x 300.15 K x 25.56 kOhm)
# = sqrt(4.237e-16 V^2/Hz) = 20.6 nV/rtHz
set hand_resistor [expr {sqrt(4 * 1.380649e-23 * 300.15 * 25.56e3)}]

# Output noise density at 1 kHz of one 25.56 kOhm res_xhigh_po at tt and
# 27 C, driven by a noiseless AC current, with or without its companion.
# The resistor's body and the companion's reference are vss.
proc companion_density {run noise} {
    global conditions
    set condition [sizing::condition $conditions tt_3.3]
    set kept $sizing::resistances
    dict set sizing::resistances companion_check 25.56
    try {
        set lines [sizing::resistors check 1 companion_check node 0 $noise]
    } finally {
        set sizing::resistances $kept
    }
    set deck [join [list "one res_xhigh_po on an AC current" [sizing::ota_header $condition 1] \
        "Vvss vss 0 0" {*}$lines "Iin node 0 dc 0 ac 1" ".noise v(node) Iin lin 1 1e3 1e3" \
        .control "set num_threads=1" run "setplot noise1" "print onoise_spectrum" \
        {echo "sizing run complete"} .endc .end] \n]
    set folders [sizing::run_decks [dict create $run $deck]]
    return [sizing::figure [sizing::log_figures $folders $run] onoise_spectrum $run]
}

# A copy of sizing/ota.tcl under build/tests with a deliberate test bug
# applied. The product is never patched.
proc planted_ota {name patch} {
    set copy [file normalize build/tests/$name]
    file delete -force $copy
    file mkdir $copy/sizing
    file copy sizing/ota.tcl $copy/sizing
    if {[catch {exec patch -s -d $copy -p1 < $patch} output]} {
        error "$patch does not apply: $output"
    }
    return $copy/sizing/ota.tcl
}

test sizing-companion-noise {a 25.56 kOhm resistor with its companion within 5% of sqrt(4 k T R)} {
    set density [companion_density companion 1]
    puts "resistor noise with the companion: [format %.4g $density] V/rtHz, hand [format %.4g $hand_resistor] V/rtHz"
    list [near $hand_resistor 20.6e-9 0.002] [near $density $hand_resistor 0.05]
} {1 1}

test sizing-companion-absent {the kit's resistor alone stays under 5 nV/rtHz} {
    set density [companion_density bare 0]
    puts "resistor noise without the companion: [format %.4g $density] V/rtHz"
    expr {$density < 5e-9}
} {1}

test sizing-companion-double {a companion of twice the resistance and half the transconductance misses by more than 5%} {
    set copy [planted_ota companion_double tests/cases/sizing_companion_double.patch]
    uplevel #0 [list source $copy]
    try {
        set density [companion_density companion_double 1]
    } finally {
        uplevel #0 {source sizing/ota.tcl}
        set sizing::bank_netlist build/extracted/injection_bank.spice
    }
    puts "resistor noise with the doubled companion: [format %.4g $density] V/rtHz"
    list [near $density $hand_resistor 0.05] [near $density [expr {$hand_resistor / sqrt(2)}] 0.05]
} {0 1}

test sizing-companion-restored {the real companion is back after the planted one} {
    lindex [sizing::companion check node 0 vss 25560.0] 0
} {Rcompanion_check companion_check vss {25560.0 * resistor_factor}}

# the latched state

# Starting offsets of the start deck at every condition for the counts
# given, or the refusal of the first run that solved outside the supply.
proc start_offsets {counts} {
    global conditions
    set decks [with_counts $counts {
        set decks [dict create]
        foreach condition $conditions {
            dict set decks start_[dict get $condition name] \
                [sizing::start_deck $condition [sizing::header $condition] [sizing::ota_netlist]]
        }
        set decks
    }]
    set folders [sizing::run_decks $decks]
    set offsets {}
    foreach condition $conditions {
        set run start_[dict get $condition name]
        set found [sizing::log_figures $folders $run]
        if {[catch {sizing::off_rails $found [dict get $condition vdd] $run} message]} {
            return $message
        }
        lappend offsets [sizing::figure $found start_offset $run]
    }
    return $offsets
}

# conditions that stay latched, or the refusal that start_offsets gave
proc latched {offsets} {
    set count 0
    foreach offset $offsets {
        if {![sizing::number $offset]} {
            return $offsets
        }
        if {abs($offset) > 0.01} {
            incr count
        }
    }
    return $count
}

# From the latched nodeset these sinks solve back to the normal state at
# every condition, with every node inside the supply. Started without the
# sinks' sources in the nodeset, ss_cold_3.3 solves latched but with
# sink_b_source at 122 kV, which off_rails refuses.
test sizing-latch-sinks-short {sinks of 60 uA under an 80 uA tail, without guards, leave the latched state at every condition} {
    latched [start_offsets $short_sinks]
} {0}

test sizing-latch-chosen {the chosen sinks leave it at every condition} {
    latched [start_offsets {}]
} {0}

# A start deck with positive feedback holds a real latched state, which the
# start figure must show at every condition.
test sizing-latch-planted {a start deck patched to positive feedback stays latched everywhere} {
    set copy [file normalize build/tests/start_positive]
    file delete -force $copy
    file mkdir $copy/sizing
    file copy sizing/decks $copy/sizing
    if {[catch {exec patch -s -d $copy -p1 < tests/cases/sizing_start_positive.patch} output]} {
        error "the planted start deck does not apply: $output"
    }
    set root $sizing::root
    set sizing::root $copy/sizing
    try {
        set count [latched [start_offsets {}]]
    } finally {
        set sizing::root $root
    }
    list $count [llength $conditions]
} {10 10}

finish sizing_tests
