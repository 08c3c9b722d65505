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

proc sizing::resistors {name count kind from to noise} {
    variable resistor_width
    variable resistances
    set kohm [dict get $resistances $kind]
    set length [resistor_length $kohm]
    set lines {}
    for {set finger 0} {$finger < $count} {incr finger} {
        lappend lines "XR${name}_$finger $from $to vss sky130_fd_pr__res_xhigh_po W=$resistor_width L=$length"
        if {$noise} {
            lappend lines {*}[companion ${name}_$finger $from $to vss [expr {$kohm * 1e3}]]
        }
    }
    return $lines
}

# ngspice gives the kit's res_xhigh_po no thermal noise, because its body
# is an expression of its own voltage. A plain resistor of the same value
# on an open node drives 4kT/R across it through a transconductance of
# 1/R, and its node rests at 0 V, so nothing changes at DC. The deck sets
# resistor_factor, the corner's resistance over its typical value.
proc sizing::companion {name from to reference ohms} {
    return [list "Rcompanion_$name companion_$name $reference {$ohms * resistor_factor}" \
        "Gcompanion_$name $from $to companion_$name $reference {1 / ($ohms * resistor_factor)}"]
}

# A sink finger, degenerated where the choices give it a resistor
proc sizing::sinks {name count drain gate noise} {
    variable resistances
    if {[dict get $resistances degeneration] == 0} {
        return [fingers $name $count sink $drain $gate vss vss]
    }
    set lines [fingers $name $count sink $drain $gate ${name}_source vss]
    lappend lines {*}[resistors $name $count degeneration ${name}_source vss $noise]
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
# fingers, for the planted fault. A netlist for .noise gives each resistor
# its companion, which adds noise alone and is left out of the other decks.
proc sizing::ota_netlist {{tail_share 1} {noise 0}} {
    variable counts
    set tail [expr {[dict get $counts tail] * $tail_share}]
    if {[dict get $counts tail] % 4 != 0} {
        error "the tail has [dict get $counts tail] fingers, which is no multiple of four"
    }
    if {$tail != int($tail)} {
        error "[dict get $counts tail] tail fingers give no whole number at a share of $tail_share"
    }
    set tail [expr {int($tail)}]
    set lines [list ".subckt ota inp inm out vdd vss ibias"]
    lappend lines "* bias"
    lappend lines {*}[fingers reference 1 pmos_unit ibias ibias vdd vdd]
    lappend lines {*}[fingers bias_sink 1 pmos_unit vbn ibias vdd vdd]
    lappend lines {*}[sinks sink_reference 1 vbn vbn $noise]
    lappend lines {*}[fingers bias_cascode_n 1 pmos_unit vcn ibias vdd vdd]
    lappend lines {*}[fingers cascode_n_replica [replicas cascode_n] cascode_n vcn vcn fold_replica vss]
    lappend lines {*}[resistors fold_replica 1 fold fold_replica vss $noise]
    lappend lines {*}[sinks bias_cascode_p 1 vcp vbn $noise]
    lappend lines {*}[fingers cascode_p_replica [replicas cascode_p] cascode_p vcp vcp top_replica vdd]
    lappend lines {*}[resistors top_replica 1 top vdd top_replica $noise]
    lappend lines "* input pair and tail"
    lappend lines {*}[fingers tail $tail pmos_unit tail ibias vdd vdd]
    lappend lines {*}[fingers pair_a [dict get $counts pair] pair fold_a inp tail tail]
    lappend lines {*}[fingers pair_b [dict get $counts pair] pair fold_b inm tail tail]
    lappend lines "* folding sinks"
    foreach side {a b} {
        lappend lines {*}[sinks sink_$side [dict get $counts sink] fold_$side vbn $noise]
    }
    # An NMOS diode on each folding node conducts only once a steered pair
    # lifts its node well above the sink's level, and keeps the pair and the
    # tail out of the state of finding 25.
    if {[dict exists $counts guard] && [dict get $counts guard] > 0} {
        lappend lines "* latch guards"
        foreach side {a b} {
            lappend lines {*}[fingers guard_$side [dict get $counts guard] guard fold_$side fold_$side vss vss]
        }
    }
    lappend lines "* output stage"
    lappend lines {*}[fingers cascode_n_a [dict get $counts cascode_n] cascode_n mirror vcn fold_a vss]
    lappend lines {*}[fingers cascode_n_b [dict get $counts cascode_n] cascode_n out vcn fold_b vss]
    lappend lines {*}[fingers cascode_p_a [dict get $counts cascode_p] cascode_p mirror vcp top_a vdd]
    lappend lines {*}[fingers cascode_p_b [dict get $counts cascode_p] cascode_p out vcp top_b vdd]
    lappend lines {*}[fingers source_p_a [dict get $counts source_p] source_p top_a mirror vdd vdd]
    lappend lines {*}[fingers source_p_b [dict get $counts source_p] source_p top_b mirror vdd vdd]
    variable compensation_side
    if {$compensation_side > 0} {
        lappend lines "* compensation" \
            "XCcompensation out vss sky130_fd_pr__cap_mim_m3_1 W=$compensation_side L=$compensation_side"
    }
    lappend lines ".ends ota"
    return [join $lines \n]
}

# passive devices, scaled from their tt values
namespace eval sizing {
    variable reference_length 20.3
    variable passive_sides {feedback 15.66 injection 2}
    variable feedback_units 4
}

# The extracted injection_bank on a node, with its bottom plates and
# shield at VSS as during the transfer.
proc sizing::injection_bank {node} {
    variable bank_netlist
    if {![file exists $bank_netlist]} {
        error "no extracted injection bank at $bank_netlist"
    }
    return ".include [file normalize $bank_netlist]\nXinjection $node 0 0 0 0 0 0 0 0 0 injection_bank"
}

proc sizing::passive_decks {conditions} {
    variable resistor_width
    variable reference_length
    variable passive_sides
    variable hold_options
    set holds {}
    set hold_lines {}
    dict for {option hold} $hold_options {
        set side [dict get $hold side]
        lappend holds "Vhold_$option hold_$option 0 dc 0 ac 1" \
            "XChold_$option hold_$option 0 sky130_fd_pr__cap_mim_m3_1 W=$side L=$side"
        lappend hold_lines "let hold_$option = abs(imag(i(Vhold_$option))) / (2 * pi * 1e6)" "print hold_$option"
    }
    set decks [dict create]
    foreach condition $conditions {
        dict set decks passives_[dict get $condition name] [deck passives [list \
            @header@ [header $condition] @rwidth@ $resistor_width \
            @rlength@ $reference_length \
            @feedback_side@ [dict get $passive_sides feedback] \
            @injection_side@ [dict get $passive_sides injection] \
            @holds@ [join $holds \n] @hold_lines@ [join $hold_lines \n] \
            @bank@ [injection_bank bank]]]
    }
    return $decks
}

proc sizing::passive_results {conditions folders} {
    variable hold_options
    set results [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        set run passives_$name
        set found [log_figures $folders $run]
        # ngspice prints its vector names in lower case
        set keys [concat {resistance feedback_unit injection_unit bank} \
            [lmap option [dict keys $hold_options] {string cat hold_ $option}]]
        foreach key $keys {
            set value [figure $found [string tolower $key] $run]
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

# the kit's header with the resistor factor that the companions read
proc sizing::ota_header {condition factor} {
    return "[header $condition]\n.param resistor_factor=$factor"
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
    variable settle_cin 30e-12
    variable settle_swing 2.0
    variable settle_start 0.5
    variable test_capacitance 1e-12
    # The hold options: side of the one cap_mim_m3_1, the hold setting at
    # which noise and linearity are judged (Cin 10 pF), the one that the
    # datasheet adds, and the one at which settling is judged (Cin 30 pF).
    # The 8 pF option halves every resistor setting.
    variable hold_options {
        4pF {side 44.57 noise 200e3 datasheet 100e3 settle 25e3}
        8pF {side 63.03 noise 100e3 datasheet 50e3 settle 12.5e3}
    }
    variable bank_netlist build/extracted/injection_bank.spice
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
# Every node on a resistor starts at its level, since the kit's resistor also
# has operating points far outside the supply.
proc sizing::latch_nodeset {condition} {
    variable resistances
    set vdd [dict get $condition vdd]
    set levels [list out 1.9 xota.fold_a [expr {$vdd - 0.2}] xota.tail [expr {$vdd - 0.2}] \
        xota.mirror [expr {$vdd - 0.3}] xota.fold_b 0.9 \
        xota.fold_replica 0.26 xota.top_replica [expr {$vdd - 0.25}]]
    if {[dict get $resistances degeneration] > 0} {
        lappend levels xota.sink_a_source 0.1 xota.sink_b_source 0.1 \
            xota.sink_reference_source 0.1 xota.bias_cascode_p_source 0.1
    }
    return ".nodeset [join [lmap {node level} $levels {format "v(%s)=%s" $node $level}] { }]"
}

# internal nodes of a subcircuit, from its device lines
proc sizing::internal_nodes {netlist} {
    set ports {}
    set nodes {}
    foreach line [split $netlist \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
            set ports $names
        } elseif {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+(\S+))?} $line -> a b c d]} {
            foreach node [list $a $b $c $d] {
                if {$node ne "" && $node ni $ports && $node ni $nodes && ![string match sky130_* $node]
                        && ![string match *=* $node]} {
                    lappend nodes $node
                }
            }
        }
    }
    return $nodes
}

# unity feedback from the latched state, printing every internal node
proc sizing::start_deck {condition header netlist} {
    variable reference_current
    variable vref
    set levels [join [lmap node [internal_nodes $netlist] {
        format "let level_%s = v(xota.%s)\nprint level_%s" $node $node $node}] \n]
    return [deck ota_start [list @header@ $header @netlist@ $netlist \
        @reference@ $reference_current @vref@ $vref \
        @nodeset@ [latch_nodeset $condition] @levels@ $levels]]
}

proc sizing::repeat {count line} {
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines [string map [list @index@ $index] $line]
    }
    return [join $lines \n]
}

proc sizing::integrator_deck {condition factor subcircuit cin rhold side level stimulus analysis} {
    variable reference_current
    variable vref
    variable passive_sides
    variable feedback_units
    set feedback [dict get $passive_sides feedback]
    return [deck integrator [list @header@ [ota_header $condition $factor] @netlist@ $subcircuit \
        @reference@ $reference_current @vref@ $vref @cin@ $cin @level@ $level \
        @rhold@ [expr {$rhold * $factor}] \
        @feedback@ [repeat $feedback_units "XCfeedback_@index@ sum out sky130_fd_pr__cap_mim_m3_1 W=$feedback L=$feedback"] \
        @injection@ [injection_bank sum] \
        @hold@ "XChold hold vref sky130_fd_pr__cap_mim_m3_1 W=$side L=$side" \
        @stimulus@ $stimulus @analysis@ $analysis \
        @nodeset@ [nodeset $condition [list sum $vref] $level]]]
}

proc sizing::noise_run {name option setting} {
    return integrator_noise_${name}_${option}_[format %g [expr {$setting / 1e3}]]k
}

proc sizing::settle_run {name option tail} {
    return settle_${name}_${option}_$tail
}

# A charge step through the test capacitor that moves the output by the
# swing, with the hold option's settling setting. The quarter tail needs a
# longer window, since a waveform must stay settled for as long as it took
# to settle.
proc sizing::settle_deck {condition factor feedback option tail_share} {
    variable hold_options
    variable settle_cin
    variable settle_swing
    variable settle_start
    variable test_capacitance
    set hold [dict get $hold_options $option]
    set step [expr {$settle_swing * $feedback / $test_capacitance}]
    set stimulus "Ctest sum step $test_capacitance\nVstep step 0 pwl(0 0 1u 0 1.01u -$step)"
    set stop [expr {$tail_share == 1 ? "12u" : "24u"}]
    return [integrator_deck $condition $factor [ota_netlist $tail_share] $settle_cin \
        [dict get $hold settle] [dict get $hold side] $settle_start $stimulus \
        "tran 2n $stop\nwrdata settle.txt v(out) v(hold)"]
}

# the integrator decks of one condition: noise at each hold option's two
# settings, and settling for each option
proc sizing::integrator_decks {condition factor feedback {settle 1}} {
    variable noise_level
    variable noise_cin
    variable hold_options
    set name [dict get $condition name]
    set decks [dict create]
    set noisy [ota_netlist 1 1]
    set analysis "noise v(hold) Vinp dec 20 1 1e9\nsetplot noise1\nwrdata noise.txt onoise_spectrum inoise_spectrum"
    dict for {option hold} $hold_options {
        foreach key {noise datasheet} {
            set setting [dict get $hold $key]
            dict set decks [noise_run $name $option $setting] [integrator_deck $condition $factor $noisy \
                $noise_cin $setting [dict get $hold side] $noise_level "" $analysis]
        }
    }
    if {!$settle} {
        return $decks
    }
    dict for {option hold} $hold_options {
        dict set decks [settle_run $name $option full] [settle_deck $condition $factor $feedback $option 1]
    }
    return $decks
}

proc sizing::ota_decks {conditions passives} {
    variable output_levels
    variable reference_current
    variable vref
    variable load_capacitance
    variable slew_levels
    variable feedback_units
    set netlist [ota_netlist]
    set decks [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        set factor [resistor_factor $conditions $passives $name]
        set header [ota_header $condition $factor]
        foreach level $output_levels {
            dict set decks ota_gain_${name}_$level [deck ota_gain [list @header@ $header \
                @netlist@ $netlist @reference@ $reference_current @vref@ $vref \
                @level@ $level @load@ $load_capacitance \
                @nodeset@ [nodeset $condition [list inm $vref servo $vref] $level]]]
        }
        dict set decks ota_start_$name [start_deck $condition $header $netlist]
        lassign $slew_levels low high
        dict set decks ota_slew_$name [deck ota_slew [list @header@ $header @netlist@ $netlist \
            @reference@ $reference_current @load@ $load_capacitance @low@ $low @high@ $high \
            @rise_start@ [expr {$low + 0.2 * ($high - $low)}] \
            @rise_end@ [expr {$low + 0.8 * ($high - $low)}] \
            @nodeset@ [nodeset $condition {} $low]]]
        set feedback [expr {$feedback_units * [dict get $passives $name feedback_unit]}]
        set decks [dict merge $decks [integrator_decks $condition $factor $feedback]]
    }
    return $decks
}
