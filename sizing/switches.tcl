proc sizing::switch_choices {} {
    set choices [dict create]
    # A tenth of the smallest hold resistor (25 kOhm), so the switch moves
    # the hold time constant by at most 10%. These are the hold_switch sizes.
    dict set choices hold [dict create nwidth 3.5 nlength 0.5 nfingers 2 \
        pwidth 5 plength 0.5 pfingers 2 ron_max 2500 purpose "sample and hold, BEF and AFT"]
    # These are the feedback bank's drawn switches. The two of the selected
    # bit put their series resistance and Cf in the feedback path, a pole
    # that the target select_pole holds ten times above the loop's crossover,
    # so they have no on-resistance limit of their own.
    dict set choices select [dict create nwidth 2 nlength 0.5 nfingers 2 \
        pwidth 2 plength 0.5 pfingers 2 ron_max none purpose "feedback bit select"]
    # The reset switch empties the whole 7.5 pF bank in 20 time constants
    # within 0.5 us (about 2e-9 left), so Ron at most 25 ns / 7.5 pF.
    dict set choices reset [dict create nwidth 3.5 nlength 0.5 nfingers 2 \
        pwidth 5 plength 0.5 pfingers 2 ron_max 3300 purpose "integrator reset"]
    # 0.01% takes 9.2 time constants of Ron and 1.33 pF (4 pF hold in series
    # with the 2 pF bus) in the 0.5 us MUX phase, or 41 kOhm, halved here
    # for capacitor high and wiring.
    dict set choices mux [dict create nwidth 1.5 nlength 0.5 nfingers 1 \
        pwidth 1.5 plength 0.5 pfingers 1 ron_max 20000 purpose "hold capacitor to bus"]
    return $choices
}

proc sizing::switch_run {name condition} {
    return switch_${name}_[dict get $condition name]
}

proc sizing::switch_fingers {switch} {
    foreach key {nwidth nlength nfingers pwidth plength pfingers ron_max} {
        if {![dict exists $switch $key]} {
            error "switch has no $key"
        }
        if {$key eq "ron_max" && [dict get $switch $key] eq "none"} {
            continue
        }
        if {![number [dict get $switch $key]] || [dict get $switch $key] <= 0} {
            error "switch $key '[dict get $switch $key]' is not a positive number"
        }
    }
    set lines {}
    foreach type {n p} body {0 vdd} gate {on off} {
        set count [dict get $switch ${type}fingers]
        if {![string is integer -strict $count]} {
            error "finger count '$count' is not a whole number"
        }
        for {set finger 1} {$finger <= $count} {incr finger} {
            lappend lines "X$type$finger left $gate right $body ${type}finger"
        }
    }
    return [join $lines \n]
}

proc sizing::switch_decks {conditions switches} {
    set decks [dict create]
    foreach condition $conditions {
        set header [header $condition]
        dict for {name switch} $switches {
            set values [list @header@ $header @fingers@ [switch_fingers $switch]]
            foreach key {nwidth nlength nfingers pwidth plength pfingers} {
                lappend values @$key@ [dict get $switch $key]
            }
            dict set decks [switch_run $name $condition] [deck switch $values]
        }
    }
    return $decks
}

# on-resistance rows of one run, checked to cover 0.5 V to 2.5 V
proc sizing::switch_table {path} {
    set rows [read_table $path]
    if {[llength $rows] != 21} {
        error "table $path has [llength $rows] rows, not 21 levels"
    }
    set step 0
    foreach row $rows {
        foreach key {level ron} {
            if {![dict exists $row $key]} {
                error "table $path has no $key"
            }
        }
        if {abs([dict get $row level] - (0.5 + 0.1 * $step)) > 1e-6} {
            error "table $path: level [dict get $row level] where [expr {0.5 + 0.1 * $step}] was due"
        }
        if {[dict get $row ron] <= 0} {
            error "table $path: on-resistance [dict get $row ron] at [dict get $row level] V"
        }
        incr step
    }
    return $rows
}

proc sizing::switch_results {conditions switches folders} {
    set results [dict create]
    dict for {name switch} $switches {
        set ron {}
        set charge {}
        foreach condition $conditions {
            set run [switch_run $name $condition]
            if {![dict exists $folders $run]} {
                error "no run $run"
            }
            set folder [dict get $folders $run]
            if {![file isdirectory $folder]} {
                error "no folder $folder for run $run"
            }
            foreach row [switch_table [file join $folder ron.txt]] {
                if {$ron eq "" || [dict get $row ron] > [lindex $ron 0]} {
                    set ron [list [dict get $row ron] [dict get $condition name] [dict get $row level]]
                }
            }
            set found [figures [read_file [file join $folder run.log]]]
            foreach {label level} {050 0.5 150 1.5 250 2.5} {
                set value [expr {abs([figure $found charge_$label $run])}]
                if {$charge eq "" || $value > [lindex $charge 0]} {
                    set charge [list $value [dict get $condition name] $level]
                }
            }
        }
        if {$ron eq ""} {
            error "no condition for switch $name"
        }
        set ron_max [dict get $switch ron_max]
        set met [expr {$ron_max eq "none" ? "" : [lindex $ron 0] <= $ron_max}]
        dict set results $name [dict create \
            ron [lindex $ron 0] ron_condition [lindex $ron 1] ron_level [lindex $ron 2] \
            charge [lindex $charge 0] charge_condition [lindex $charge 1] charge_level [lindex $charge 2] \
            ron_max $ron_max met $met]
    }
    return $results
}

# The pole of the selected bit's two select switches in series with Cf, over
# the loop's crossover, the unity-gain frequency times the feedback factor.
# The summing-node switch sits at VREF and the output switch at each level of
# the on-resistance table, so the worst series resistance is the one at VREF
# plus the table's largest.
proc sizing::select_pole_ratio {rows vref feedback ugf beta} {
    foreach {what value} [list feedback $feedback "unity-gain frequency" $ugf "feedback factor" $beta] {
        if {![number $value] || $value <= 0} {
            error "$what '$value' is not a positive number"
        }
    }
    set at_vref ""
    set largest ""
    foreach row $rows {
        foreach key {level ron} {
            if {![dict exists $row $key] || ![number [dict get $row $key]] || [dict get $row $key] <= 0} {
                error "on-resistance row '$row' has no positive $key"
            }
        }
        if {abs([dict get $row level] - $vref) < 1e-6} {
            set at_vref [dict get $row ron]
        }
        if {$largest eq "" || [dict get $row ron] > $largest} {
            set largest [dict get $row ron]
        }
    }
    if {$at_vref eq ""} {
        error "the on-resistance table has no row at VREF $vref V"
    }
    set pole [expr {1.0 / (2 * acos(-1) * ($at_vref + $largest) * $feedback)}]
    return [expr {$pole / ($ugf * $beta)}]
}
