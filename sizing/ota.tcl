namespace eval sizing {
    variable output_levels {0.5 0.7 0.9 1.1 1.3 1.5 1.7 1.9 2.1 2.3 2.5}
    variable load_capacitance 7e-12
    variable vref 0.5
}

# one-finger device lines with the diffusion areas that xschem writes
proc sizing::fingers {name count unit drain gate source body} {
    variable units
    set size [dict get $units $unit]
    set width [dict get $size width]
    set length [dict get $size length]
    set model sky130_fd_pr__[dict get $size type]fet_g5v0d10v5
    set area [expr {$width * 0.29}]
    set perimeter [expr {2 * ($width + 0.29)}]
    set lines {}
    for {set finger 0} {$finger < $count} {incr finger} {
        lappend lines "X${name}_$finger $drain $gate $source $body $model W=$width L=$length nf=1\
            ad=$area as=$area pd=$perimeter ps=$perimeter nrd=[expr {0.29 / $width}] nrs=[expr {0.29 / $width}]"
    }
    return $lines
}

# res_xhigh_po lengths for a resistance in kOhm at tt, scaled from the
# passives run's reference resistor; the model's effective length is 0.0592 um short
proc sizing::resistor_length {kohm} {
    variable reference_length
    variable reference_ohm
    if {![info exists reference_ohm]} {
        error "no reference resistance yet; run the passives first"
    }
    return [format %.3f [expr {0.0592 + ($reference_length - 0.0592) * $kohm * 1e3 / $reference_ohm}]]
}

proc sizing::resistors {name count kind from to} {
    variable resistor_width
    variable resistances
    set length [resistor_length [dict get $resistances $kind]]
    set lines {}
    for {set finger 0} {$finger < $count} {incr finger} {
        lappend lines "XR${name}_$finger $from $to vss sky130_fd_pr__res_xhigh_po W=$resistor_width L=$length"
    }
    return $lines
}

# Each bias replica carries the reference current at the current density of
# the cascode fingers that it biases.
proc sizing::branch_current {} {
    variable counts
    variable reference_current
    set sink [expr {[dict get $counts sink] * $reference_current}]
    set half [expr {[dict get $counts tail] * $reference_current / 2.0}]
    return [expr {$sink - $half}]
}

proc sizing::replicas {group} {
    variable counts
    variable reference_current
    set per_finger [expr {[branch_current] / [dict get $counts $group]}]
    set replicas [expr {$reference_current / $per_finger}]
    if {abs($replicas - round($replicas)) > 1e-9 || $replicas < 1} {
        error "the $group fingers carry [format %.3g $per_finger] uA each, which no whole number of replicas matches at $reference_current uA"
    }
    return [expr {int(round($replicas))}]
}

# The folded-cascode OTA at the chosen sizes, with its bias from the 5 uA
# that the chip's generator sinks from ibias. tail_share scales the tail
# fingers, for the planted fault's estimate.
proc sizing::ota_netlist {{tail_share 1}} {
    variable counts
    set tail [expr {int(round([dict get $counts tail] * $tail_share))}]
    set lines [list ".subckt ota inp inm out vdd vss ibias"]
    lappend lines "* bias"
    lappend lines {*}[fingers reference 1 pmos_unit ibias ibias vdd vdd]
    lappend lines {*}[fingers bias_sink 1 pmos_unit vbn ibias vdd vdd]
    lappend lines {*}[fingers sink_reference 1 sink vbn vbn sink_reference_source vss]
    lappend lines {*}[resistors sink_reference 1 degeneration sink_reference_source vss]
    lappend lines {*}[fingers bias_cascode_n 1 pmos_unit vcn ibias vdd vdd]
    lappend lines {*}[fingers cascode_n_replica [replicas cascode_n] cascode_n vcn vcn fold_replica vss]
    lappend lines {*}[resistors fold_replica 1 fold fold_replica vss]
    lappend lines {*}[fingers bias_cascode_p 1 sink vcp vbn bias_cascode_p_source vss]
    lappend lines {*}[resistors bias_cascode_p 1 degeneration bias_cascode_p_source vss]
    lappend lines {*}[fingers cascode_p_replica [replicas cascode_p] cascode_p vcp vcp top_replica vdd]
    lappend lines {*}[resistors top_replica 1 top vdd top_replica]
    lappend lines "* input pair and tail"
    lappend lines {*}[fingers tail $tail pmos_unit tail ibias vdd vdd]
    lappend lines {*}[fingers pair_a [dict get $counts pair] pair fold_a inp tail tail]
    lappend lines {*}[fingers pair_b [dict get $counts pair] pair fold_b inm tail tail]
    lappend lines "* folding sinks"
    foreach side {a b} {
        set count [dict get $counts sink]
        lappend lines {*}[fingers sink_$side $count sink fold_$side vbn sink_source_$side vss]
        lappend lines {*}[resistors sink_$side $count degeneration sink_source_$side vss]
    }
    lappend lines "* output stage"
    lappend lines {*}[fingers cascode_n_a [dict get $counts cascode_n] cascode_n mirror vcn fold_a vss]
    lappend lines {*}[fingers cascode_n_b [dict get $counts cascode_n] cascode_n out vcn fold_b vss]
    lappend lines {*}[fingers cascode_p_a [dict get $counts cascode_p] cascode_p mirror vcp top_a vdd]
    lappend lines {*}[fingers cascode_p_b [dict get $counts cascode_p] cascode_p out vcp top_b vdd]
    lappend lines {*}[fingers source_p_a [dict get $counts source_p] source_p top_a mirror vdd vdd]
    lappend lines {*}[fingers source_p_b [dict get $counts source_p] source_p top_b mirror vdd vdd]
    lappend lines ".ends ota"
    return [join $lines \n]
}

# passive devices, scaled from their tt values
namespace eval sizing {
    variable reference_length 20.3
    variable passive_sides {feedback 15.66 injection 2 hold 44.57}
    variable injection_units 255
    variable feedback_units 4
}

proc sizing::passive_decks {conditions} {
    variable resistor_width
    variable reference_length
    variable passive_sides
    set decks [dict create]
    foreach condition $conditions {
        dict set decks passives_[dict get $condition name] [deck passives [list \
            @header@ [header $condition] @rwidth@ $resistor_width \
            @rlength@ $reference_length \
            @feedback_side@ [dict get $passive_sides feedback] \
            @injection_side@ [dict get $passive_sides injection] \
            @hold_side@ [dict get $passive_sides hold]]]
    }
    return $decks
}

proc sizing::passive_results {conditions folders} {
    set results [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        set run passives_$name
        if {![dict exists $folders $run]} {
            error "no run $run"
        }
        set found [figures [read_file [file join [dict get $folders $run] run.log]]]
        foreach key {resistance feedback_unit injection_unit hold_capacitor} {
            set value [figure $found $key $run]
            if {$value <= 0} {
                error "$run printed $key = $value"
            }
            dict set results $name $key $value
        }
    }
    return $results
}

proc sizing::typical_resistance {conditions passives} {
    foreach condition $conditions {
        if {[dict get $condition process] eq "tt" && [dict get $condition temp] == 27} {
            return [dict get $passives [dict get $condition name] resistance]
        }
    }
    error "no tt condition at 27 C"
}

# the corner's resistance over its value at 27 C on the typical models
proc sizing::resistor_factor {conditions passives name} {
    return [expr {[dict get $passives $name resistance] / [typical_resistance $conditions $passives]}]
}

proc sizing::passives {conditions} {
    variable reference_ohm
    set passives [passive_results $conditions [run_decks [passive_decks $conditions]]]
    set reference_ohm [typical_resistance $conditions $passives]
    return $passives
}

namespace eval sizing {
    variable slew_levels {0.6 1.4}
    variable noise_level 1.5
    variable noise_cin 10e-12
    variable noise_hold 100e3
    variable settle_condition ss_cold_3.0
    variable settle_cin 30e-12
    variable settle_hold 25e3
    variable settle_swing 2.0
    variable settle_start 0.5
    variable test_capacitance 1e-12
}

# The OTA also rests with its output stage off, so every operating point
# starts from the intended one.
proc sizing::nodeset {condition inputs output} {
    set vdd [dict get $condition vdd]
    set levels [list xota.fold_a 0.4 xota.fold_b 0.4 xota.mirror [expr {$vdd - 1.3}] \
        xota.top_a [expr {$vdd - 0.3}] xota.top_b [expr {$vdd - 0.3}] xota.tail 1.6 \
        xota.vbn 1.1 xota.vcn 1.4 xota.vcp [expr {$vdd - 1.5}] ibias [expr {$vdd - 1.5}]]
    set lines {}
    foreach {node level} [concat $inputs $levels [list out $output]] {
        lappend lines "v($node)=$level"
    }
    return ".nodeset [join $lines { }]"
}

# A pair that steers more current into a folding node than its sink takes
# lifts the node to the tail and cuts the output stage off. Starting the
# solution there shows whether that second state exists.
proc sizing::latch_nodeset {condition} {
    set vdd [dict get $condition vdd]
    set levels [list out 1.9 xota.fold_a [expr {$vdd - 0.2}] xota.tail [expr {$vdd - 0.2}] \
        xota.mirror [expr {$vdd - 0.3}] xota.fold_b 0.9]
    return ".nodeset [join [lmap {node level} $levels {format "v(%s)=%s" $node $level}] { }]"
}

proc sizing::repeat {count line} {
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines [string map [list @index@ $index] $line]
    }
    return [join $lines \n]
}

proc sizing::integrator_deck {condition factor subcircuit cin rhold level stimulus analysis} {
    variable reference_current
    variable vref
    variable passive_sides
    variable injection_units
    variable feedback_units
    set feedback [dict get $passive_sides feedback]
    set injection [dict get $passive_sides injection]
    set hold [dict get $passive_sides hold]
    return [deck integrator [list @header@ [header $condition] @netlist@ $subcircuit \
        @reference@ $reference_current @vref@ $vref @cin@ $cin @level@ $level \
        @rhold@ [expr {$rhold * $factor}] \
        @feedback@ [repeat $feedback_units "XCfeedback_@index@ sum out sky130_fd_pr__cap_mim_m3_1 W=$feedback L=$feedback"] \
        @injection@ [repeat $injection_units "XCinjection_@index@ sum 0 sky130_fd_pr__cap_mim_m3_1 W=$injection L=$injection"] \
        @hold@ "XChold hold vref sky130_fd_pr__cap_mim_m3_1 W=$hold L=$hold" \
        @stimulus@ $stimulus @analysis@ $analysis \
        @nodeset@ [nodeset $condition [list sum $vref] $level]]]
}

proc sizing::ota_decks {conditions passives} {
    variable output_levels
    variable reference_current
    variable vref
    variable load_capacitance
    variable slew_levels
    variable noise_level
    variable noise_cin
    variable noise_hold
    variable settle_condition
    variable settle_cin
    variable settle_hold
    variable settle_swing
    variable settle_start
    variable test_capacitance
    variable feedback_units
    set netlist [ota_netlist]
    set decks [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        set header [header $condition]
        set factor [resistor_factor $conditions $passives $name]
        foreach level $output_levels {
            dict set decks ota_gain_${name}_$level [deck ota_gain [list @header@ $header \
                @netlist@ $netlist @reference@ $reference_current @vref@ $vref \
                @level@ $level @load@ $load_capacitance \
                @nodeset@ [nodeset $condition [list inm $vref servo $vref] $level]]]
        }
        dict set decks ota_start_$name [deck ota_start [list @header@ $header \
            @netlist@ $netlist @reference@ $reference_current @vref@ $vref \
            @nodeset@ [latch_nodeset $condition]]]
        lassign $slew_levels low high
        dict set decks ota_slew_$name [deck ota_slew [list @header@ $header @netlist@ $netlist \
            @reference@ $reference_current @load@ $load_capacitance @low@ $low @high@ $high \
            @rise_start@ [expr {$low + 0.2 * ($high - $low)}] \
            @rise_end@ [expr {$low + 0.8 * ($high - $low)}] \
            @nodeset@ [nodeset $condition {} $low]]]
        dict set decks integrator_noise_$name [integrator_deck $condition $factor $netlist \
            $noise_cin $noise_hold $noise_level "" \
            "noise v(hold) Vinp dec 20 1 1e9\nsetplot noise1\nwrdata noise.txt onoise_spectrum inoise_spectrum"]
        if {$name eq $settle_condition} {
            set cf [expr {$feedback_units * [dict get $passives $name feedback_unit]}]
            set step [expr {$settle_swing * $cf / $test_capacitance}]
            set stimulus "Ctest sum step $test_capacitance\nVstep step 0 pwl(0 0 1u 0 1.01u -$step)"
            set analysis "tran 2n 12u\nwrdata settle.txt v(out) v(hold)"
            dict set decks settle_$name [integrator_deck $condition $factor $netlist \
                $settle_cin $settle_hold $settle_start $stimulus $analysis]
            dict set decks settle_quarter_$name [integrator_deck $condition $factor \
                [ota_netlist 0.25] $settle_cin $settle_hold $settle_start $stimulus $analysis]
        }
    }
    return $decks
}
