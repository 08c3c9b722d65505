namespace eval sizing {
    variable span 2.0
}

proc sizing::run_folder {folders run} {
    if {![dict exists $folders $run]} {
        error "no run $run"
    }
    return [dict get $folders $run]
}

proc sizing::log_figures {folders run} {
    return [figures [read_file [file join [run_folder $folders $run] run.log]]]
}

# threshold mismatch coefficients of the kit, in V um
proc sizing::mismatch_coefficient {type} {
    set path [file join [kit_folder] continuous models_global.spice]
    set name sw_mm_vth0_sky130_fd_pr__${type}fet_g5v0d10v5
    if {![regexp "\\+\\s*$name\\s*=\\s*(\\S+)" [read_file $path] -> value] || ![number $value]} {
        error "no $name in $path"
    }
    return $value
}

proc sizing::unit_area {unit} {
    variable units
    return [expr {[dict get $units $unit width] * [dict get $units $unit length]}]
}

# everything the OTA runs printed, a dict by condition
proc sizing::ota_results {conditions passives folders} {
    variable output_levels
    variable noise_level
    variable feedback_units
    set results [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        set gains {}
        set ugfs {}
        set margins {}
        set offsets {}
        foreach level $output_levels {
            set run ota_gain_${name}_$level
            set found [log_figures $folders $run]
            if {abs([figure $found offset $run]) > 0.01} {
                error "$run rests [figure $found offset $run] V off its input, away from the intended operating point"
            }
            falling_gain [read_table [file join [run_folder $folders $run] gain.txt]] $run
            lappend gains [figure $found dc_gain_db $run]
            lappend ugfs [figure $found ugf $run]
            lappend margins [figure $found phase_margin $run]
            lappend offsets [figure $found offset $run]
            if {$level == $noise_level} {
                set op $found
            }
        }
        if {![info exists op]} {
            error "no gain run at the noise level $noise_level V"
        }
        set slew [log_figures $folders ota_slew_$name]
        set found [log_figures $folders ota_start_$name]
        set start [figure $found start_offset ota_start_$name]
        off_rails $found [dict get $condition vdd] ota_start_$name
        dict set results $name [dict create gains $gains ugfs $ugfs margins $margins \
            offsets $offsets op $op start [expr {abs($start)}] \
            slew_up [figure $slew slew_up ota_slew_$name] \
            slew_down [figure $slew slew_down ota_slew_$name] \
            feedback [expr {$feedback_units * [dict get $passives $name feedback_unit]}]]
        unset op
    }
    return $results
}

# The kit's res_xhigh_po turns its resistance negative far beyond the
# supply, which lets ngspice find operating points there. A node outside
# the rails is no state of the circuit.
proc sizing::off_rails {found vdd run} {
    set levels [dict filter $found key level_*]
    if {[dict size $levels] == 0} {
        error "$run printed no node levels"
    }
    dict for {key level} $levels {
        if {$level < -0.1 || $level > $vdd + 0.1} {
            error "$run solved with [string range $key 6 end] at $level V, outside the supply"
        }
    }
}

# A single-stage OTA's gain only falls with frequency. A rise of more
# than 0.5 dB above 1 kHz is a numerical fault of the AC solution, which
# would put the unity-gain point in the wrong place.
proc sizing::falling_gain {rows run} {
    set least {}
    foreach row $rows {
        foreach key {frequency gain_db} {
            if {![dict exists $row $key]} {
                error "$run wrote no $key"
            }
        }
        if {[dict get $row frequency] < 1e3} {
            continue
        }
        set gain [dict get $row gain_db]
        if {$least ne "" && $gain > $least + 0.5} {
            error "$run: the gain rises to $gain dB at [dict get $row frequency] Hz"
        }
        set least [expr {$least eq "" ? $gain : min($least, $gain)}]
    }
    if {$least eq ""} {
        error "$run wrote no gain above 1 kHz"
    }
}

# The least gain inside 0.7 V to 2.3 V and at the two ends, and the least
# unity-gain frequency and phase margin, over the output levels.
proc sizing::profile_figures {levels result} {
    set middle {}
    set ends {}
    foreach level $levels gain [dict get $result gains] {
        if {$level < 0.6 || $level > 2.4} {
            lappend ends $gain
        } else {
            lappend middle $gain
        }
    }
    if {[llength $middle] == 0 || [llength $ends] == 0} {
        error "the output levels reach neither the middle nor the ends of the range"
    }
    return [dict create gain_middle [tcl::mathfunc::min {*}$middle] \
        gain_ends [tcl::mathfunc::min {*}$ends] \
        ugf [tcl::mathfunc::min {*}[dict get $result ugfs]] \
        phase_margin [tcl::mathfunc::min {*}[dict get $result margins]]]
}

# the later of the integrator output and the AFT hold capacitor
proc sizing::settled {rows step_time swing} {
    return [expr {max([settle_time $rows v(out) $step_time $swing],
        [settle_time $rows v(hold) $step_time $swing])}]
}

proc sizing::summing_node {cin passives name op} {
    variable feedback_units
    variable counts
    variable wiring_capacitance
    set feedback [expr {$feedback_units * [dict get $passives $name feedback_unit]}]
    set injection [dict get $passives $name bank]
    set gate [expr {[dict get $counts pair] * [figure $op pair_gate $name]}]
    return [expr {$cin + $feedback + $injection + $gate + $wiring_capacitance}]
}


namespace eval sizing {
    # The plan's noise budget is worst at ss and 85 C with the resistor low
    # and the capacitor high, a crossing outside the CI corners.
    variable crossings {ss_hot_rlow {process ss temp 85 vdd 3.0 res low cap high}}
    # the plan's budget terms in electrons, and its totals by corner
    variable plan_terms {hold 660 white 650 flicker 300 bus 480 mux 820}
    variable plan_totals {ss_hot 1360 ss_hot_rlow 1410}
}

proc sizing::crossing_conditions {} {
    variable crossings
    set conditions {}
    dict for {name corner} $crossings {
        lappend conditions [dict merge $corner [dict create corner $name \
            name ${name}_[dict get $corner vdd] crossing 1]]
    }
    return $conditions
}

proc sizing::noise_terms {kelvin hold feedback white flicker} {
    variable bus_capacitance
    set terms [dict create white $white flicker $flicker \
        hold [sampled_charge $kelvin $hold $feedback] \
        bus [bus_charge $kelvin $hold $bus_capacitance $feedback] \
        mux [mux_charge $kelvin $hold $bus_capacitance $feedback]]
    dict set terms total [root_sum [dict values $terms]]
    return $terms
}

# the budget's terms for each condition, hold option and setting
proc sizing::noise_results {conditions passives folders} {
    variable hold_options
    variable feedback_units
    variable sample_spacing
    set results [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        set feedback [expr {$feedback_units * [dict get $passives $name feedback_unit]}]
        dict for {option hold} $hold_options {
            foreach key {noise datasheet} {
                set run [noise_run $name $option [dict get $hold $key]]
                set spectrum [read_table [file join [run_folder $folders $run] noise.txt]]
                lassign [refer_spectrum $spectrum $feedback $sample_spacing] white flicker density
                set terms [noise_terms [kelvin $condition] [dict get $passives $name hold_$option] \
                    $feedback $white $flicker]
                dict set results $name $option $key [dict replace $terms density $density]
            }
        }
    }
    return $results
}

proc sizing::settle_time_of {folders run} {
    variable settle_swing
    return [settled [read_table [file join [run_folder $folders $run] settle.txt]] 1e-6 $settle_swing]
}

# The hold option whose smaller margin, of its worst noise total against
# the noise limit and of its worst settling against the settling target,
# is the greater. The first of equal ones is taken.
proc sizing::choose_hold {worsts noise_limit settle_limit} {
    if {[dict size $worsts] == 0} {
        error "no hold option to choose from"
    }
    set chosen {}
    dict for {option worst} $worsts {
        foreach key {noise settle} {
            if {![dict exists $worst $key] || ![number [dict get $worst $key]]} {
                error "hold option $option has no $key figure"
            }
        }
        set margin [expr {min(1 - [dict get $worst noise] / double($noise_limit),
            1 - [dict get $worst settle] / double($settle_limit))}]
        if {$chosen eq "" || $margin > [lindex $chosen 1]} {
            set chosen [list $option $margin]
        }
    }
    return [lindex $chosen 0]
}

# The kit gives the res_xhigh_po body tc1 = -1.47e-3 and tc2 = 2.7e-6
# about 25 C, but ngspice drops both because the body is an expression of
# its voltage. The heads, under 70 Ohm each, are left out.
proc sizing::temperature_factor {temp} {
    if {![number $temp]} {
        error "temperature $temp is no number"
    }
    set delta [expr {$temp - 25.0}]
    return [expr {1 - 1.47e-3 * $delta + 2.7e-6 * $delta ** 2}]
}

# noise bandwidth and the 7 time constants that the settle phase needs
proc sizing::hold_track {resistance capacitance} {
    return [dict create bandwidth [expr {1 / (4 * $resistance * $capacitance)}] \
        settle [expr {7 * $resistance * $capacitance}]]
}

# The whole study, or with parts "ota" only the OTA and integrator runs,
# as the comparison of folding schemes needs them.
proc sizing::study {conditions {parts all}} {
    variable counts
    variable units
    variable resistances
    variable output_levels
    variable span
    variable noise_cin
    variable settle_cin
    variable settle_swing
    variable reference_current
    variable targets
    variable hold_options
    variable feedback_units
    variable vref

    set crossings [crossing_conditions]
    set everywhere [concat $conditions $crossings]
    set passives [passives $everywhere]
    if {$parts ni {all ota}} {
        error "unknown study parts $parts"
    }
    set whole [expr {$parts eq "all"}]
    set switches [switch_choices]
    set decks [ota_decks $conditions $passives]
    set decks [dict merge $decks [switch_decks $conditions $switches]]
    if {$whole} {
        set decks [dict merge $decks [device_decks $conditions]]
    }
    foreach condition $crossings {
        set name [dict get $condition name]
        set feedback [expr {$feedback_units * [dict get $passives $name feedback_unit]}]
        set decks [dict merge $decks [integrator_decks $condition \
            [resistor_factor $everywhere $passives $name] $feedback 0]]
    }
    set folders [run_decks $decks]
    set tables {}
    set switch_results [switch_results $conditions $switches $folders]
    if {$whole} {
        set tables [device_tables $conditions $folders]
    }
    set ota [ota_results $conditions $passives $folders]
    set noise [noise_results $everywhere $passives $folders]
    set settles [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        foreach option [dict keys $hold_options] {
            dict set settles $name $option full [settle_time_of $folders [settle_run $name $option full]]
        }
    }

    set worsts [dict create]
    foreach option [dict keys $hold_options] {
        dict set worsts $option [dict create \
            noise [tcl::mathfunc::max {*}[lmap condition $everywhere {
                dict get $noise [dict get $condition name] $option noise total}]] \
            settle [tcl::mathfunc::max {*}[lmap condition $conditions {
                dict get $settles [dict get $condition name] $option full}]]]
    }
    set hold [choose_hold $worsts [dict get $targets noise_total limit] [dict get $targets settling limit]]

    # the planted fault's quarter tail, at the chosen hold
    set decks [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        dict set decks [settle_run $name $hold quarter] [settle_deck $condition \
            [resistor_factor $conditions $passives $name] [dict get $ota $name feedback] $hold 0.25]
    }
    set folders [dict merge $folders [run_decks $decks]]
    foreach condition $conditions {
        set name [dict get $condition name]
        dict set settles $name $hold quarter [settle_time_of $folders [settle_run $name $hold quarter]]
    }

    set figures [dict create]
    set details [dict create]
    foreach condition $everywhere {
        set name [dict get $condition name]
        set terms [dict get $noise $name $hold noise]
        dict set figures noise_total $name [dict get $terms total]
        dict set figures hold_noise $name [dict get $terms hold]
        set resistance [expr {[dict get $hold_options $hold noise] * [resistor_factor $everywhere $passives $name]}]
        set capacitance [dict get $passives $name hold_$hold]
        set corrected [expr {$resistance * [temperature_factor [dict get $condition temp]]}]
        dict set details $name track [dict create resistance $resistance corrected $corrected \
            simulated [hold_track $resistance $capacitance] model [hold_track $corrected $capacitance]]
    }
    foreach condition $conditions {
        set name [dict get $condition name]
        set result [dict get $ota $name]
        set op [dict get $result op]
        set pair_gm [expr {[dict get $counts pair] * [figure $op pair_gm $name]}]
        dict set figures pair_gm $name $pair_gm
        dict set figures ota_current $name [expr {[dict get $counts tail] * [figure $op tail_current $name]
            + 2 * [dict get $counts source_p] * [figure $op source_current $name]}]
        dict set figures start $name [dict get $result start]
        dict set figures slew_up $name [dict get $result slew_up]
        dict set figures slew_down $name [dict get $result slew_down]
        dict set figures white_noise $name [dict get $noise $name $hold noise density]
        dict set figures flicker $name [dict get $noise $name $hold noise flicker]
        dict for {key value} [profile_figures $output_levels $result] {
            dict set figures $key $name $value
        }
        set factor [resistor_factor $conditions $passives $name]
        set resistance [expr {[dict get $resistances degeneration] * 1e3 * $factor}]
        set sink_gm [figure $op sink_gm $name]
        set sink_effective [expr {$sink_gm / (1 + $sink_gm * $resistance)}]
        dict set figures sink_ratio $name [expr {[dict get $counts sink] * $sink_effective / $pair_gm}]
        set beta [expr {[dict get $result feedback] / [summing_node $noise_cin $passives $name $op]}]
        dict set figures linearity $name [linearity_estimate $output_levels [dict get $result gains] $beta $span]
        dict set details $name linearity_offsets [line_deviation $output_levels \
            [lmap offset [dict get $result offsets] {expr {($offset - [lindex [dict get $result offsets] 0]) / $beta}}] $span]
        dict set details $name beta $beta
        set select [switch_table [file join [run_folder $folders [switch_run select $condition]] ron.txt]]
        dict set figures select_pole $name [select_pole_ratio $select $vref [dict get $result feedback] \
            [tcl::mathfunc::max {*}[dict get $result ugfs]] $beta]
        set sink_gmid [expr {$sink_effective / [figure $op sink_current $name]}]
        set tail_gmid [expr {[figure $op tail_gm $name] / [figure $op tail_current $name]}]
        set sink_error [mirror_error [mismatch_coefficient n] [unit_area sink] 1 [dict get $counts sink] $sink_gmid]
        set tail_error [mirror_error [mismatch_coefficient p] [unit_area pmos_unit] 1 [dict get $counts tail] $tail_gmid]
        dict set figures mirror_error $name [lindex [worse_mirror [dict create sink $sink_error tail $tail_error]] 1]
        dict set details $name mirrors [dict create sink $sink_error tail $tail_error \
            sink_gmid $sink_gmid tail_gmid $tail_gmid \
            sink_reference [reference_fingers [mismatch_coefficient n] [unit_area sink] [dict get $counts sink] $sink_gmid 1.0] \
            tail_reference [reference_fingers [mismatch_coefficient p] [unit_area pmos_unit] [dict get $counts tail] $tail_gmid 1.0]]
        dict set details $name supply [figure $op supply_current $name]
        dict set details $name fold [figure $op fold_level $name]
        dict set details $name top [figure $op top_level $name]
        dict set details $name sink_gm $sink_gm
        dict set details $name sink_effective $sink_effective

        # settling of the chosen hold option, and its estimate
        dict set figures settling $name [dict get $settles $name $hold full]
        dict set figures quarter_settling $name [dict get $settles $name $hold quarter]
        set feedback [dict get $result feedback]
        set settle_beta [expr {$feedback / [summing_node $settle_cin $passives $name $op]}]
        set output_node [expr {max(0.0, $pair_gm / (2 * acos(-1) * [lindex [dict get $result ugfs] 0]) - 7e-12)}]
        set load [expr {$output_node + $feedback * (1 - $settle_beta)}]
        set tail [expr {[dict get $counts tail] * [figure $op tail_current $name]}]
        set estimate [settling_estimate $pair_gm $tail $settle_beta $load [dict get $passives $name hold_$hold] \
            [expr {[dict get $hold_options $hold settle] * $factor}] $settle_swing]
        dict set figures settling_estimate $name [dict get $estimate total]
        dict set details $name settle_estimate $estimate
    }

    # pair fingers that the device tables ask for at ss and 85 C
    set pair_needed [dict create]
    set half [expr {[dict get $counts tail] * $reference_current / 2.0}]
    set pair_unit [dict get $units pair]
    foreach name [expr {$whole ? [target_conditions $conditions hot_slow] : {}}] {
        set rows [dict get $tables p $name [dict get $pair_unit length]]
        set needed [pair_fingers_needed $rows $half [dict get $pair_unit width] [dict get $targets pair_gm limit]]
        dict set pair_needed $name [dict create fingers $needed \
            chosen_gmid [dict get [at_density $rows [expr {$half / ([dict get $counts pair] * [dict get $pair_unit width])}]] gmid]]
    }

    return [dict create conditions $conditions crossings $crossings figures $figures \
        verdicts [judge_targets $everywhere $figures] details $details ota $ota \
        passives $passives noise $noise settles $settles hold $hold worsts $worsts \
        switches $switch_results tables $tables pair_needed $pair_needed]
}
