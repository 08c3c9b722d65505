proc column::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc column::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# A strap covers the tracks at ys and is at least 1 um long.
proc column::strap_span {ys} {
    variable track_width
    set y_low [expr {[tcl::mathfunc::min {*}$ys] - $track_width / 2.0}]
    set y_high [expr {[tcl::mathfunc::max {*}$ys] + $track_width / 2.0}]
    if {$y_high - $y_low < 1.0} {
        set middle [expr {($y_high + $y_low) / 2.0}]
        set y_low [expr {$middle - 0.5}]
        set y_high [expr {$middle + 0.5}]
    }
    return [list $y_low $y_high]
}

# Vertical metal 3 straps on both sides join every track of a net. The body
# net is left to the guard ring. The two nets of a pair take neighbouring
# places, in one order on the left and the other on the right, and both straps
# of a pair span the tracks of both nets, so each net of a pair sees the same
# wiring. Returns the drawing extent and, for each net, the left strap's
# rectangle for its port label.
proc column::draw_straps {drawn body} {
    variable strap_width
    variable strap_space
    variable track_width
    set tracks [dict get $drawn tracks]
    set nets {}
    foreach net [dict keys $tracks] {
        if {$net ne $body} {
            lappend nets $net
        }
    }
    set partner [dict create]
    foreach net $nets {
        dict set partner $net $net
    }
    foreach pair [dict get $drawn pairs] {
        lassign $pair a b
        if {$a in $nets && $b in $nets} {
            dict set partner $a $b
            dict set partner $b $a
        }
    }
    set left {}
    foreach net $nets {
        if {$net ni $left} {
            lappend left {*}[unique [list $net [dict get $partner $net]]]
        }
    }
    set right [lmap net $left {dict get $partner $net}]
    set inner [expr {[dict get $drawn x_extent] + 1.0}]
    set pitch [expr {$strap_width + $strap_space}]
    set ports [dict create]
    foreach net $left {
        set left_x [expr {-($inner + $strap_width / 2.0 + [lsearch -exact $left $net] * $pitch)}]
        set right_x [expr {$inner + $strap_width / 2.0 + [lsearch -exact $right $net] * $pitch}]
        set ys {}
        foreach track [dict get $tracks $net] {
            lappend ys [lindex $track 0]
        }
        set span_ys $ys
        foreach track [dict get $tracks [dict get $partner $net]] {
            lappend span_ys [lindex $track 0]
        }
        lassign [strap_span $span_ys] y_low y_high
        foreach xs [list $left_x $right_x] {
            rect metal3 [expr {$xs - $strap_width / 2.0}] $y_low [expr {$xs + $strap_width / 2.0}] $y_high
            foreach y $ys {
                via2 $xs $y
            }
        }
        foreach y $ys {
            rect metal2 [expr {$left_x - $strap_width / 2.0}] [expr {$y - $track_width / 2.0}] \
                [expr {$right_x + $strap_width / 2.0}] [expr {$y + $track_width / 2.0}]
        }
        dict set ports $net [list [expr {$left_x - $strap_width / 2.0}] $y_low [expr {$left_x + $strap_width / 2.0}] $y_high]
    }
    set outer [expr {$inner + [llength $left] * $pitch}]
    set track_ys [dict create]
    foreach net $left {
        dict set track_ys $net [lmap track [dict get $tracks $net] {lindex $track 0}]
    }
    set body_tracks {}
    if {[dict exists $tracks $body]} {
        set body_tracks [dict get $tracks $body]
    }
    return [dict create ports $ports track_ys $track_ys x_extent $outer y_bottom [dict get $drawn y_bottom] \
        y_top [dict get $drawn y_top] body_tracks $body_tracks strips [dict get $drawn strips]]
}

# Body tracks and tap strips run out to the ring's metal 1 on both sides.
proc column::tie_tracks {body_tracks strips ring_inner ring_width} {
    variable track_width
    set x_via [expr {$ring_inner + $ring_width / 2.0}]
    foreach y $strips {
        rect metal1 [expr {-$x_via}] [expr {$y - 0.25}] $x_via [expr {$y + 0.25}]
    }
    foreach track $body_tracks {
        set y [lindex $track 0]
        rect metal2 [expr {-$x_via - 0.2}] [expr {$y - $track_width / 2.0}] [expr {$x_via + 0.2}] [expr {$y + $track_width / 2.0}]
        rect via1 [expr {-$x_via - 0.13}] [expr {$y - 0.13}] [expr {-$x_via + 0.13}] [expr {$y + 0.13}]
        rect via1 [expr {$x_via - 0.13}] [expr {$y - 0.13}] [expr {$x_via + 0.13}] [expr {$y + 0.13}]
    }
}

proc column::via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Metal 1 up to metal 4 at one place, with a pad on each metal between.
proc column::via_stack {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via2 $x $y
    via3 $x $y
}

# Each net gets a vertical metal 3 trunk left of the blocks, the first net
# nearest to them, and every port a metal 4 stub from its metal 3 pad at
# {net x y} to its trunk, or from metal 4 that is already there for
# {net x y metal4}. Stubs run over other nets' trunks and straps, so two
# stubs of different nets may not share a height where they overlap. Returns
# each trunk's rectangle.
proc column::route_trunks {ports order x_first} {
    variable trunk_pitch
    set stubs {}
    foreach port $ports {
        lassign $port net x y layer
        set k [lsearch -exact $order $net]
        if {$k < 0} {
            error "port of net $net has no trunk"
        }
        set trunk_x [expr {$x_first - $k * $trunk_pitch}]
        if {$x <= $trunk_x} {
            error "port of net $net at x $x lies left of its trunk at $trunk_x"
        }
        lappend stubs [list $net $trunk_x $x $y [expr {$layer ne "metal4"}]]
    }
    foreach first $stubs {
        lassign $first net_a left_a right_a y_a
        foreach second $stubs {
            lassign $second net_b left_b right_b y_b
            if {$net_a ne $net_b && abs($y_a - $y_b) < 0.7 && $left_a < $right_b + 0.5 && $left_b < $right_a + 0.5} {
                error "stubs of $net_a at y $y_a and $net_b at y $y_b cross"
            }
        }
    }
    set trunks [dict create]
    foreach net $order {
        set ys {}
        foreach stub $stubs {
            if {[lindex $stub 0] eq $net} {
                lappend ys [lindex $stub 3]
            }
        }
        if {![llength $ys]} {
            error "net $net has a trunk but no port"
        }
        set trunk_x [expr {$x_first - [lsearch -exact $order $net] * $trunk_pitch}]
        lassign [strap_span $ys] y_low y_high
        rect metal3 [expr {$trunk_x - 0.2}] $y_low [expr {$trunk_x + 0.2}] $y_high
        dict set trunks $net [list [expr {$trunk_x - 0.2}] $y_low [expr {$trunk_x + 0.2}] $y_high]
    }
    foreach stub $stubs {
        lassign $stub net trunk_x x y pad
        rect metal4 [expr {$trunk_x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via3 $trunk_x $y
        if {$pad} {
            via3 $x $y
        }
    }
    return $trunks
}
