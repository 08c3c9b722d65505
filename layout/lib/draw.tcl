namespace eval column {
    variable grid 0.005
    variable track_width 0.4
    variable track_space 0.32
    variable island_gap 0.6
    variable row_gap 0.6
    variable strap_width 0.4
    variable strap_space 0.4
    variable trunk_pitch 0.8
    variable kit_min {w 0.42 l 0.5}
    # The largest finger width and length that the model bins of
    # nfet_g5v0d10v5 and pfet_g5v0d10v5 cover.
    variable kit_max {w 1010 l 20.2}
    # Magic's coordinates reach about 5.3 m. At the longest fingers these
    # limits keep the longest mirror row, 66 islands of 1000 fingers, under
    # 1.4 m.
    variable count_limits {fingers 1000 rows 100 units 64}
    variable coordinate_limit 1000000
}

proc column::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc column::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc column::label_port {name index layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make $index
}

proc column::new_cell {name} {
    if {[cellname list exists $name] ne "0"} {
        error "cell $name is drawn twice"
    }
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc column::place {cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

proc column::check_device {type w l nf} {
    variable kit_min
    variable kit_max
    variable count_limits
    if {$type ni {n p}} {
        error "unknown device type '$type': use n or p"
    }
    check_size "finger width" $w [dict get $kit_min w] [dict get $kit_max w] \
        "the widest finger that the 5 V device models cover"
    check_size length $l [dict get $kit_min l] [dict get $kit_max l] \
        "the longest that the 5 V device models cover"
    check_count "finger count" $nf [dict get $count_limits fingers]
}

# Tcl takes inf, nan and hexadecimal as numbers and reads an integer with a
# leading zero as octal, so only plain decimal is taken here.
proc column::decimal {value} {
    return [regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc column::check_size {what value low high reason} {
    if {![decimal $value]} {
        error "$what '$value' is not a number of um"
    }
    if {$value < $low} {
        error "$what $value um is under the kit minimum of $low um"
    }
    if {$value > $high} {
        error "$what $value um is over the kit maximum of $high um, $reason"
    }
}

proc column::check_count {what value limit} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "$what '$value' is not a positive integer"
    }
    if {$value > $limit} {
        error "$what $value is over the limit of $limit, which keeps the cell well inside Magic's coordinates"
    }
}

proc column::check_coordinate {what value} {
    variable coordinate_limit
    if {![decimal $value]} {
        error "$what '$value' is not a number of um"
    }
    if {abs($value) > $coordinate_limit} {
        error "$what $value um is farther than $coordinate_limit um from the origin, a limit that keeps the cell well inside Magic's coordinates"
    }
}

# The caller's parameters over a generator's defaults, each name known.
proc column::merge_request {generator defaults parameters} {
    if {[catch {dict size $parameters}]} {
        error "$generator parameters '$parameters' are not pairs of name and value"
    }
    foreach key [dict keys $parameters] {
        if {![dict exists $defaults $key]} {
            error "$generator has no parameter '$key'"
        }
    }
    return [dict merge $defaults $parameters]
}

# Nets as pairs of role and name. A netlist folds case, so names that differ
# only in case are one net.
proc column::check_nets {nets} {
    set seen [dict create]
    foreach {role net} $nets {
        if {$net eq ""} {
            error "net name for $role is empty"
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
            error "net name '$net' for $role is not a plain name"
        }
        set key [string tolower $net]
        if {[dict exists $seen $key]} {
            lassign [dict get $seen $key] first name
            if {$name eq $net} {
                error "nets $first and $role are both '$net'"
            }
            error "nets $first '$name' and $role '$net' differ only in case, and a netlist takes them as one"
        }
        dict set seen $key [list $role $net]
    }
}

proc column::unique {items} {
    set seen {}
    foreach item $items {
        if {$item ni $seen} {
            lappend seen $item
        }
    }
    return $seen
}

proc column::write_gds {cell path} {
    load $cell
    file mkdir [file dirname $path]
    gds write $path
}

foreach part {netlist rows routing rings} {
    source [file join [file dirname [info script]] $part.tcl]
}
