# Transmission gate in one cell, origin at its lower left corner. The NMOS row
# sits in a p-tap ring at the bottom and the PMOS row in an n-well ring above
# it. Both rows put each net on a strap at the same place, and the straps run
# through both rings almost to the bottom and top edges of the cell. In and out
# have their straps on the left and the gates on the right, because a gate
# strap beside a signal strap couples a few fF of the gate step into it, which
# on 4 pF is about a millivolt.
proc column::tgate {name parameters} {
    set defaults {n_width 2 n_length 0.5 n_fingers 2 p_width 2 p_length 0.5 p_fingers 2 dummies 1 \
        in in out out on on off off vdd vdd vss vss}
    set request [column::merge_request tgate $defaults $parameters]
    dict with request {}
    column::check_device n $n_width $n_length $n_fingers
    column::check_device p $p_width $p_length $p_fingers
    if {$dummies ni {0 1}} {
        error "dummies '$dummies' must be 0 or 1"
    }
    if {$dummies} {
        foreach {type fingers} [list NMOS $n_fingers PMOS $p_fingers] {
            if {$fingers % 2} {
                error "$type finger count $fingers is odd, and a half-size dummy needs an even count"
            }
        }
    }
    # The narrowest finger on which column::draw_rows can lay the in and out tracks.
    set narrowest [format %g [column::snap [expr {[column::track_span 2] + 0.2}]]]
    foreach finger [list $n_width $p_width] {
        if {$finger < $narrowest} {
            error "finger width $finger um is too narrow for 2 source and drain tracks, which need at least $narrowest um"
        }
    }
    column::check_nets [list in $in out $out on $on off $off vdd $vdd vss $vss]

    set n_row [column::tgate_row n $n_width $n_length $n_fingers $dummies $on $off $in $out]
    set p_row [column::tgate_row p $p_width $p_length $p_fingers $dummies $off $on $in $out]
    set row_extent [expr {max([column::row_width $n_row], [column::row_width $p_row]) / 2.0}]
    set slots [dict create $out {-1 0} $in {-1 1} $on {1 0} $off {1 1}]
    set lower [column::tgate_half ${name}_nmos $n_row $slots $row_extent]
    set upper [column::tgate_half ${name}_pmos $p_row $slots $row_extent]

    # The taps of the two rings must be 0.76 um apart, and a cell abutted
    # below brings its n-well to this cell's bottom edge. The straps stop half
    # a metal 3 space short of the edges, so abutted cells keep them apart.
    set margin 1.0
    set edge 0.15
    set ring 0.6
    set well 0.5
    set gap 0.3
    set extent [expr {max([dict get $lower x_extent], [dict get $upper x_extent])}]
    set inner_x [expr {$extent + $margin}]
    set centre [expr {$inner_x + $ring + $well}]
    set lower_y [expr {$gap + $ring + $margin}]
    set lower_top [expr {$lower_y + [dict get $lower y_top] + $margin}]
    set upper_y [expr {$lower_top + $ring + $gap + $well + $ring + $margin}]
    set upper_top [expr {$upper_y + [dict get $upper y_top] + $margin}]
    set width [expr {2.0 * $centre}]
    set height [expr {$upper_top + $ring + $well}]

    set x1 [expr {$centre - $inner_x}]
    set x2 [expr {$centre + $inner_x}]
    column::ptap_ring ${name}_ptap $x1 [expr {$lower_y - $margin}] $x2 $lower_top $ring
    column::nwell_ring ${name}_nwell $x1 [expr {$upper_y - $margin}] $x2 $upper_top $ring

    column::new_cell $name
    column::place ${name}_nmos $centre $lower_y
    column::place ${name}_pmos $centre $upper_y
    column::place ${name}_ptap 0 0
    column::place ${name}_nwell 0 0

    set ports [dict create]
    foreach net [dict keys $slots] {
        set in_lower [dict exists $lower ports $net]
        set in_upper [dict exists $upper ports $net]
        if {$in_lower} {
            lassign [dict get $lower ports $net] strap_x1 strap_y1 strap_x2 strap_y2
            set y1 $edge
        } else {
            lassign [dict get $upper ports $net] strap_x1 strap_y1 strap_x2 strap_y2
            set y1 [expr {$upper_y + $strap_y1}]
        }
        if {$in_upper} {
            set y2 [expr {$height - $edge}]
        } else {
            set y2 [expr {$lower_y + $strap_y2}]
        }
        set left [column::snap [expr {$centre + $strap_x1}]]
        set right [column::snap [expr {$centre + $strap_x2}]]
        column::rect metal3 $left $y1 $right $y2
        dict set ports $net [list $left [column::snap $y1] $right [column::snap $y2] metal3]
    }
    dict set ports $vss [list [column::snap [expr {$x1 - $ring}]] [column::snap [expr {$lower_y - $margin}]] \
        [column::snap $x1] [column::snap $lower_top] metal1]
    dict set ports $vdd [list [column::snap [expr {$x1 - $ring}]] [column::snap [expr {$upper_y - $margin}]] \
        [column::snap $x1] [column::snap $upper_top] metal1]

    set index 1
    foreach net [list $in $out $on $off $vdd $vss] {
        lassign [dict get $ports $net] port_x1 port_y1 port_x2 port_y2 layer
        column::label_port $net $index $layer $port_x1 $port_y1 $port_x2 $port_y2
        incr index
    }
    return [dict create cell $name width [column::snap $width] height [column::snap $height] ports $ports]
}

# Without dummies the switch is one island. With dummies it is two islands of
# half the fingers, mirrored either side of the dummy, so the row is symmetric.
proc column::tgate_row {type w l fingers dummies gate dummy_gate in out} {
    if {!$dummies} {
        return [dict create type $type w $w l $l nf $fingers \
            islands [list [dict create gate $gate source $in drain $out]]]
    }
    set half [expr {$fingers / 2}]
    set left [dict create gate $gate source $in drain $out]
    set right $left
    if {$half % 2} {
        set right [dict create gate $gate source $out drain $in]
    }
    set hold_dummy [dict create gate $dummy_gate source $out drain $out]
    return [dict create type $type w $w l $l nf $half islands [list $left $hold_dummy $right]]
}

# One row with its tracks and straps in a cell of its own. A slot is a side
# (-1 left, 1 right) and a place counted outwards, the same in both halves, and
# each track runs from its net's strap across the row.
proc column::tgate_half {name row slots extent} {
    variable strap_width
    variable strap_space
    variable track_width
    column::new_cell $name
    set drawn [column::draw_rows [list $row] ""]
    set inner [expr {$extent + 1.0}]
    set ports [dict create]
    set places 0
    dict for {net tracks} [dict get $drawn tracks] {
        lassign [dict get $slots $net] side place
        set places [expr {max($places, $place + 1)}]
        set x [expr {$side * ($inner + $strap_width / 2.0 + $place * ($strap_width + $strap_space))}]
        set ys {}
        foreach track $tracks {
            lassign $track y track_left track_right
            lappend ys $y
            column::rect metal2 [expr {min($x - $strap_width / 2.0, $track_left)}] [expr {$y - $track_width / 2.0}] \
                [expr {max($x + $strap_width / 2.0, $track_right)}] [expr {$y + $track_width / 2.0}]
            column::via2 $x $y
        }
        lassign [column::strap_span $ys] y_low y_high
        set x1 [expr {$x - $strap_width / 2.0}]
        set x2 [expr {$x + $strap_width / 2.0}]
        column::rect metal3 $x1 $y_low $x2 $y_high
        dict set ports $net [list $x1 $y_low $x2 $y_high]
    }
    set outer [expr {$inner + $places * ($strap_width + $strap_space)}]
    return [dict create ports $ports x_extent $outer y_top [dict get $drawn y_top]]
}

# A reference switch takes its sizes from its netlist, where MN and MP are the
# switch devices and MND and MPD their dummies.
proc column::tgate_reference {name dummies {path ""}} {
    if {$path eq ""} {
        set path build/xschem/$name.spice
    }
    set devices [column::read_netlist $path]
    set request [dict create dummies $dummies]
    foreach {type switch dummy} {n MN MND p MP MPD} {
        if {![dict exists $devices $switch]} {
            error "$path has no switch device $switch"
        }
        set device [dict get $devices $switch]
        dict set request ${type}_width [column::finger_width $device]
        dict set request ${type}_length [dict get $device l]
        dict set request ${type}_fingers [dict get $device fingers]
        if {!$dummies} {
            if {[dict exists $devices $dummy]} {
                error "$path has a dummy $dummy, but $name is drawn without dummies"
            }
            continue
        }
        if {![dict exists $devices $dummy]} {
            error "$path has no dummy $dummy"
        }
        set half [dict get $devices $dummy]
        if {abs([column::finger_width $half] - [column::finger_width $device]) > 1e-9 \
                || abs([dict get $half l] - [dict get $device l]) > 1e-9} {
            error "dummy $dummy in $path has other fingers than $switch"
        }
        if {2 * [dict get $half fingers] != [dict get $device fingers]} {
            error "dummy $dummy in $path has [dict get $half fingers] fingers, not half of the [dict get $device fingers] of $switch"
        }
    }
    foreach device [dict keys $devices] {
        if {$device ni {MN MP MND MPD}} {
            error "$path has a device $device that a transmission gate does not draw"
        }
    }
    return [column::tgate $name $request]
}
