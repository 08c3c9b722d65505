# Tap, local interconnect and metal 1 each as four overlapping sides, so the
# loop is closed by construction. Contacts stop short of the corners.
proc column::ring_loop {tap contact x1 y1 x2 y2 width} {
    set outer_x1 [expr {$x1 - $width}]
    set outer_y1 [expr {$y1 - $width}]
    set outer_x2 [expr {$x2 + $width}]
    set outer_y2 [expr {$y2 + $width}]
    set sides [list \
        [list $outer_x1 $outer_y1 $outer_x2 $y1] \
        [list $outer_x1 $y2 $outer_x2 $outer_y2] \
        [list $outer_x1 $outer_y1 $x1 $outer_y2] \
        [list $x2 $outer_y1 $outer_x2 $outer_y2]]
    foreach layer [list $tap locali metal1] {
        foreach side $sides {
            rect $layer {*}$side
        }
    }
    set half 0.085
    set middle_bottom [expr {$y1 - $width / 2.0}]
    set middle_top [expr {$y2 + $width / 2.0}]
    set middle_left [expr {$x1 - $width / 2.0}]
    set middle_right [expr {$x2 + $width / 2.0}]
    foreach layer [list $contact viali] {
        foreach y [list $middle_bottom $middle_top] {
            rect $layer [expr {$x1 + 0.2}] [expr {$y - $half}] [expr {$x2 - 0.2}] [expr {$y + $half}]
        }
        foreach x [list $middle_left $middle_right] {
            rect $layer [expr {$x - $half}] [expr {$y1 + 0.2}] [expr {$x + $half}] [expr {$y2 - 0.2}]
        }
    }
}


proc column::check_ring {x1 y1 x2 y2 width} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "ring box $x1 $y1 $x2 $y2 is empty"
    }
    if {$width < 0.29} {
        error "ring width $width um is under the 0.29 um that a tap contact needs"
    }
}

# A reference instance: the primitive inside its guard ring, body tracks tied
# to the ring, and every port labelled again in the top cell.
proc column::reference_cell {name core ring ports} {
    set margin 1.0
    set x [expr {[dict get $core x_extent] + $margin}]
    set y1 [expr {[dict get $core y_bottom] - $margin}]
    set y2 [expr {[dict get $core y_top] + $margin}]
    set guard [column::${ring}_ring ${name}_ring [expr {-$x}] $y1 $x $y2]
    column::new_cell $name
    place [dict get $core cell] 0 0
    place [dict get $guard cell] 0 0
    tie_tracks [dict get $core body_tracks] [dict get $core strips] $x [dict get $guard width]
    set index 1
    foreach net $ports {
        label_port $net $index metal3 {*}[dict get $core ports $net]
        incr index
    }
    label_port body $index metal1 [expr {-$x - [dict get $guard width]}] $y1 [expr {-$x}] $y2
}


# One device inside a guard ring, so that LVS of the ring has a device to match.
proc column::single_device_reference {name type ring} {
    set device [dict get [read_netlist build/xschem/$name.spice] M1]
    new_cell ${name}_core
    set drawn [draw_rows [list [dict create type $type w [finger_width $device] \
        l [dict get $device l] nf [dict get $device fingers] \
        islands [list [dict create gate gate source source drain drain]]]] body]
    set core [dict merge [draw_straps $drawn body] [dict create cell ${name}_core]]
    reference_cell $name $core $ring {gate drain source}
}

# A block of a larger cell: the primitive inside its guard ring with its body
# tracks tied to the ring, and a via stack on the ring's lower left corner
# that brings the body up to metal 3. Returns the block's outer half width and
# heights, the core's ports and track heights, and the corner.
proc column::ringed {name core ring} {
    set margin 1.0
    set x [expr {[dict get $core x_extent] + $margin}]
    set y1 [expr {[dict get $core y_bottom] - $margin}]
    set y2 [expr {[dict get $core y_top] + $margin}]
    set guard [column::${ring}_ring ${name}_ring [expr {-$x}] $y1 $x $y2]
    set width [dict get $guard width]
    column::new_cell $name
    place [dict get $core cell] 0 0
    place [dict get $guard cell] 0 0
    tie_tracks [dict get $core body_tracks] [dict get $core strips] $x $width
    set corner [list [expr {-$x - $width / 2.0}] [expr {$y1 - $width / 2.0}]]
    via_stack {*}$corner
    set well [expr {$ring eq "nwell" ? 0.5 : 0.0}]
    return [dict create cell $name half_width [expr {$x + $width + $well}] \
        y_bottom [expr {$y1 - $width - $well}] y_top [expr {$y2 + $width + $well}] \
        ports [dict get $core ports] track_ys [dict get $core track_ys] corner $corner]
}
