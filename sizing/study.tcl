namespace eval sizing {
    variable span 2.0
}

proc sizing::log_figures {folders run} {
    if {![dict exists $folders $run]} {
        error "no run $run"
    }
    return [figures [read_file [file join [dict get $folders $run] run.log]]]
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
    variable counts
    variable noise_level
    variable sample_spacing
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
        set start [figure [log_figures $folders ota_start_$name] start_offset ota_start_$name]
        set spectrum [read_table [file join [dict get $folders integrator_noise_$name] noise.txt]]
        set feedback [expr {$feedback_units * [dict get $passives $name feedback_unit]}]
        lassign [refer_spectrum $spectrum $feedback $sample_spacing] white flicker density
        dict set results $name [dict create gains $gains ugfs $ugfs margins $margins \
            offsets $offsets op $op start [expr {abs($start)}] \
            slew_up [figure $slew slew_up ota_slew_$name] \
            slew_down [figure $slew slew_down ota_slew_$name] \
            white_e $white flicker_e $flicker white_density $density feedback $feedback]
        unset op
    }
    return $results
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
    variable injection_units
    variable counts
    variable wiring_capacitance
    set feedback [expr {$feedback_units * [dict get $passives $name feedback_unit]}]
    set injection [expr {$injection_units * [dict get $passives $name injection_unit]}]
    set gate [expr {[dict get $counts pair] * [figure $op pair_gate $name]}]
    return [expr {$cin + $feedback + $injection + $gate + $wiring_capacitance}]
}

proc sizing::study {conditions} {
    variable counts
    variable units
    variable resistances
    variable output_levels
    variable span
    variable noise_cin
    variable settle_condition
    variable settle_cin
    variable settle_hold
    variable settle_swing
    variable bus_capacitance
    variable reference_current
    variable targets

    set passives [passives $conditions]
    set switches [switch_choices]
    set decks [dict merge [device_decks $conditions] [ota_decks $conditions $passives] \
        [switch_decks $conditions $switches]]
    set folders [run_decks $decks]
    set tables [device_tables $conditions $folders]
    set switch_results [switch_results $conditions $switches $folders]
    set ota [ota_results $conditions $passives $folders]

    set figures [dict create]
    set details [dict create]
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
        dict set figures white_noise $name [dict get $result white_density]
        dict for {key value} [profile_figures $output_levels $result] {
            dict set figures $key $name $value
        }
        set resistance [expr {[dict get $resistances degeneration] * 1e3
            * [resistor_factor $conditions $passives $name]}]
        set sink_gm [figure $op sink_gm $name]
        set sink_effective [expr {$sink_gm / (1 + $sink_gm * $resistance)}]
        dict set figures sink_ratio $name [expr {[dict get $counts sink] * $sink_effective / $pair_gm}]
        set beta [expr {[dict get $result feedback] / [summing_node $noise_cin $passives $name $op]}]
        dict set figures linearity $name [linearity_estimate $output_levels [dict get $result gains] $beta $span]
        dict set details $name linearity_offsets [line_deviation $output_levels \
            [lmap offset [dict get $result offsets] {expr {($offset - [lindex [dict get $result offsets] 0]) / $beta}}] $span]
        dict set details $name beta $beta
        dict set figures flicker $name [dict get $result flicker_e]
        set sink_gmid [expr {$sink_effective / [figure $op sink_current $name]}]
        set tail_gmid [expr {[figure $op tail_gm $name] / [figure $op tail_current $name]}]
        set sink_error [mirror_error [mismatch_coefficient n] [unit_area sink] 1 [dict get $counts sink] $sink_gmid]
        set tail_error [mirror_error [mismatch_coefficient p] [unit_area pmos_unit] 1 [dict get $counts tail] $tail_gmid]
        dict set figures mirror_error $name [lindex [worse_mirror [dict create sink $sink_error tail $tail_error]] 1]
        dict set details $name mirrors [dict create sink $sink_error tail $tail_error \
            sink_gmid $sink_gmid tail_gmid $tail_gmid \
            sink_reference [reference_fingers [mismatch_coefficient n] [unit_area sink] [dict get $counts sink] $sink_gmid 1.0] \
            tail_reference [reference_fingers [mismatch_coefficient p] [unit_area pmos_unit] [dict get $counts tail] $tail_gmid 1.0]]

        # noise budget terms at this condition
        set kelvin [kelvin $condition]
        set feedback [dict get $result feedback]
        set hold [dict get $passives $name hold_capacitor]
        set terms [dict create white [dict get $result white_e] flicker [dict get $result flicker_e] \
            hold [sampled_charge $kelvin $hold $feedback] \
            bus [bus_charge $kelvin $hold $bus_capacitance $feedback] \
            mux [mux_charge $kelvin $hold $bus_capacitance $feedback]]
        dict set details $name noise $terms
        dict set figures noise_total $name [root_sum [dict values $terms]]
        dict set figures hold_noise $name [dict get $terms hold]
        dict set details $name hold_least [least_hold $kelvin $feedback [dict get $targets hold_noise limit]]
        dict set details $name supply [figure $op supply_current $name]
        dict set details $name fold [figure $op fold_level $name]
        dict set details $name top [figure $op top_level $name]
        dict set details $name sink_gm $sink_gm
        dict set details $name sink_effective $sink_effective
    }

    # settling at the slow, cold condition, which the limits file must hold
    condition $conditions $settle_condition
    set result [dict get $ota $settle_condition]
    set op [dict get $result op]
    set waveforms [dict create]
    foreach run [list settle_$settle_condition settle_quarter_$settle_condition] {
        set rows [read_table [file join [dict get $folders $run] settle.txt]]
        dict set waveforms $run [settled $rows 1e-6 $settle_swing]
    }
    dict set figures settling $settle_condition [dict get $waveforms settle_$settle_condition]
    set pair_gm [dict get $figures pair_gm $settle_condition]
    set feedback [dict get $result feedback]
    set beta [expr {$feedback / [summing_node $settle_cin $passives $settle_condition $op]}]
    set output_node [expr {max(0.0, $pair_gm / (2 * acos(-1) * [lindex [dict get $result ugfs] 0]) - 7e-12)}]
    set load [expr {$output_node + $feedback * (1 - $beta)}]
    set hold [dict get $passives $settle_condition hold_capacitor]
    set resistance [expr {$settle_hold * [resistor_factor $conditions $passives $settle_condition]}]
    set tail [expr {[dict get $counts tail] * [figure $op tail_current $settle_condition]}]
    set estimate [settling_estimate $pair_gm $tail $beta $load $hold $resistance $settle_swing]
    dict set figures settling_estimate $settle_condition [dict get $estimate total]
    set settling [dict create estimate $estimate beta $beta load $load hold $hold \
        resistance $resistance transient [dict get $waveforms settle_$settle_condition] \
        quarter [dict get $waveforms settle_quarter_$settle_condition]]

    # pair fingers that the device tables ask for at ss and 85 C
    set pair_needed [dict create]
    set half [expr {[dict get $counts tail] * $reference_current / 2.0}]
    set pair_unit [dict get $units pair]
    foreach name [target_conditions $conditions hot_slow] {
        set rows [dict get $tables p $name [dict get $pair_unit length]]
        set needed [pair_fingers_needed $rows $half [dict get $pair_unit width] [dict get $targets pair_gm limit]]
        dict set pair_needed $name [dict create fingers $needed \
            chosen_gmid [dict get [at_density $rows [expr {$half / ([dict get $counts pair] * [dict get $pair_unit width])}]] gmid]]
    }

    return [dict create conditions $conditions figures $figures \
        verdicts [judge_targets $conditions $figures] details $details ota $ota \
        passives $passives settling $settling switches $switch_results tables $tables \
        pair_needed $pair_needed]
}
