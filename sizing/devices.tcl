namespace eval sizing {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable table_width 10
    variable table_lengths {0.5 1 2 4 8 16}
    variable noise_step 0.05
    variable noise_points 25
}

# Gate sweeps in the sense of each device, from about threshold to 2 V
proc sizing::sweep {type} {
    if {$type eq "n"} {
        return {0.4 2.0 0.02}
    }
    return {-2.0 -0.4 0.02}
}

proc sizing::device_run {type condition length} {
    return device_${type}_[dict get $condition name]_$length
}

# The drain sits at half the supply, so the supply enters the tables as
# the drain bias of a device in the middle of the output range.
proc sizing::device_decks {conditions} {
    variable table_width
    variable table_lengths
    variable noise_step
    variable noise_points
    set decks [dict create]
    foreach condition $conditions {
        set drain [expr {[dict get $condition vdd] / 2.0}]
        foreach type {n p} {
            lassign [sweep $type] start stop step
            set sign [expr {$type eq "n" ? 1 : -1}]
            set noise {}
            for {set point 0} {$point < $noise_points} {incr point} {
                set gate [format %.2f [expr {$sign * (0.6 + $point * $noise_step)}]]
                set plot [expr {2 * $point + 1}]
                lappend noise "alter Vgate dc = $gate" \
                    "noise v(sense) Vgate dec 1 1 1e8" \
                    "setplot noise$plot" \
                    "wrdata noise_$point.txt onoise_spectrum inoise_spectrum" \
                    "echo \"noise_gate_$point = $gate\""
            }
            foreach length $table_lengths {
                dict set decks [device_run $type $condition $length] [deck device [list \
                    @type@ $type @length@ $length @width@ $table_width \
                    @drain@ [expr {$sign * $drain}] @start@ $start @stop@ $stop @step@ $step \
                    @header@ [header $condition] @noise@ [join $noise \n]]]
            }
        }
    }
    return $decks
}

# One row a gate voltage: current, density in uA/um, gm/Id, intrinsic gain
# gm/gds and vdsat; rows with noise add the thermal factor gamma, where the
# white drain current density is 4 k T gamma gm, and the flicker
# coefficient, the gate-referred density at 1 Hz times W L in V^2 um^2.
proc sizing::device_table {type condition length folder} {
    variable table_width
    variable boltzmann
    variable noise_points
    set kelvin [expr {[dict get $condition temp] + 273.15}]
    set rows {}
    foreach row [read_table [file join $folder dc.txt]] {
        set current [dict get $row current]
        if {$current <= 0} {
            continue
        }
        set gm [dict get $row gm]
        set gds [dict get $row gds]
        if {$gm <= 0 || $gds <= 0} {
            error "$folder: gm $gm or gds $gds is not positive"
        }
        lappend rows [dict create type $type condition [dict get $condition name] length $length \
            width $table_width gate [dict get $row v-sweep] current $current \
            density [expr {$current * 1e6 / $table_width}] gmid [expr {$gm / $current}] \
            gain [expr {$gm / $gds}] vdsat [dict get $row vdsat]]
    }
    set found [figures [read_file [file join $folder run.log]]]
    set noisy {}
    for {set point 0} {$point < $noise_points} {incr point} {
        set gate [figure $found noise_gate_$point $folder]
        set spectrum [read_table [file join $folder noise_$point.txt]]
        set low [lindex $spectrum 0]
        if {[dict get $low frequency] != 1 || [dict get [lindex $spectrum end] frequency] != 1e8} {
            error "$folder: noise_$point.txt does not run from 1 Hz to 100 MHz"
        }
        foreach row $spectrum {
            if {[dict get $row onoise_spectrum] <= 0 || [dict get $row inoise_spectrum] <= 0} {
                error "$folder: noise_$point.txt holds a density that is not positive"
            }
        }
        set gm [expr {[dict get $low onoise_spectrum] / [dict get $low inoise_spectrum]}]
        # The floor of the drain noise is its white level. Above it the
        # gate's induced noise lifts the density again near 100 MHz.
        set white [tcl::mathfunc::min {*}[lmap row $spectrum {
            expr {[dict get $row onoise_spectrum] ** 2}
        }]]
        set flicker [expr {[dict get $low onoise_spectrum] ** 2 - $white}]
        set gamma [expr {$white / (4 * $boltzmann * $kelvin * $gm)}]
        set coefficient [expr {$flicker / $gm ** 2 * $table_width * $length}]
        set rows [lmap row $rows {
            if {abs([dict get $row gate] - $gate) < 1e-6} {
                dict set row gamma $gamma
                dict set row flicker $coefficient
            }
            set row
        }]
    }
    return $rows
}

proc sizing::device_tables {conditions folders} {
    variable table_lengths
    set tables [dict create]
    foreach condition $conditions {
        foreach type {n p} {
            foreach length $table_lengths {
                set run [device_run $type $condition $length]
                if {![dict exists $folders $run]} {
                    error "no run $run"
                }
                dict set tables $type [dict get $condition name] $length \
                    [device_table $type $condition $length [dict get $folders $run]]
            }
        }
    }
    return $tables
}

# the row nearest a current density, interpolating every figure
proc sizing::at_density {rows density} {
    set sorted [lsort -real -index 1 [lmap row $rows {list $row [dict get $row density]}]]
    set previous {}
    foreach pair $sorted {
        lassign $pair row value
        if {$previous ne "" && $density >= [lindex $previous 1] && $density <= $value} {
            set low [lindex $previous 0]
            set share [expr {($density - [lindex $previous 1]) / ($value - [lindex $previous 1])}]
            set result [dict create]
            dict for {key high} $row {
                if {![dict exists $low $key]} {
                    continue
                }
                set below [dict get $low $key]
                if {[string is double -strict $high] && [string is double -strict $below]} {
                    dict set result $key [expr {$below + ($high - $below) * $share}]
                } else {
                    dict set result $key $high
                }
            }
            return $result
        }
        set previous $pair
    }
    error "current density $density uA/um lies outside the table"
}

proc sizing::noise_rows {rows} {
    return [lmap row $rows {
        if {![dict exists $row gamma]} {
            continue
        }
        set row
    }]
}
