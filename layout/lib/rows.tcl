proc column::finger_pitch {l} {
    return [expr {$l + 0.29}]
}

proc column::island_half_width {l nf} {
    return [expr {$nf * [finger_pitch $l] / 2.0 + 0.145}]
}

# One kit device of nf fingers, with gate contacts at both ends so that the
# cell stays centred on its diffusion. The well is drawn
# 0.4 um past the diffusion because the generator's default without a guard
# ring is short of the 5 V well rule.
proc column::device_cell {type w l nf} {
    check_device $type $w $l $nf
    set name [string map {. p} [format "column_%sfet_w%s_l%s_nf%d" $type [snap $w] [snap $l] $nf]]
    if {[cellname list exists $name] ne "0"} {
        return $name
    }
    set parent [cellname list self]
    cellname create $name
    load $name
    box values 0 0 0 0
    set request [dict create w $w l $l nf $nf guard 0 full_metal 1 topc 1 botc 1 \
        viasrc 100 viadrn 100 viagate 100]
    if {$type eq "p"} {
        set parameters [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] $request {sub_surround 0.4}]
        sky130::sky130_fd_pr__pfet_g5v0d10v5_draw $parameters
    } else {
        set parameters [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] $request]
        sky130::sky130_fd_pr__nfet_g5v0d10v5_draw $parameters
    }
    if {$parent ne ""} {
        load $parent
    }
    return $name
}

# Distance from the diffusion edge to the centre of the gate contacts, as the
# kit's generator draws them for each type.
proc column::gate_contact_offset {type} {
    if {$type eq "p"} {
        return 0.32
    }
    return [dict get $sky130::ruleset gate_to_polycont]
}

proc column::track_span {count} {
    variable track_width
    variable track_space
    return [expr {$count * $track_width + ($count - 1) * $track_space}]
}

# A row is a dict with type, w, l, nf and islands. Each island is a dict with
# gate, source and drain nets, or dummy 1. Stripes alternate source and drain
# from the left, or from the right in an island with mirror 1. A dummy has
# every terminal on the body net.
proc column::row_nets {row body} {
    set sd {}
    set gates {}
    foreach island [dict get $row islands] {
        if {[dict exists $island dummy] && [dict get $island dummy]} {
            continue
        }
        lappend sd [dict get $island source] [dict get $island drain]
        lappend gates [dict get $island gate]
    }
    set sd [unique $sd]
    set has_dummy 0
    foreach island [dict get $row islands] {
        if {[dict exists $island dummy] && [dict get $island dummy]} {
            set has_dummy 1
        }
    }
    if {$has_dummy} {
        lappend sd $body
    }
    return [list $sd [unique $gates]]
}

proc column::row_width {row} {
    variable island_gap
    set count [llength [dict get $row islands]]
    set half [island_half_width [dict get $row l] [dict get $row nf]]
    return [expr {$count * 2.0 * $half + ($count - 1) * $island_gap}]
}

proc column::gate_bar_height {gate_count} {
    return [expr {[track_span $gate_count] + 0.2}]
}

# The pairs of which a row holds both nets, each with its second net first in
# a flipped row.
proc column::row_pairs {nets pairs flip} {
    set found {}
    foreach pair $pairs {
        lassign $pair a b
        if {$a in $nets && $b in $nets} {
            lappend found [expr {$flip ? [list $b $a] : [list $a $b]}]
        }
    }
    return $found
}

# The first nets of the pairs come first, the unpaired nets next and the
# second nets last in reverse order, so the two nets of a pair lie at mirrored
# places. Two or more unpaired nets begin and end with the same net, so both
# nets of a pair have the same neighbour.
proc column::track_order {nets pairs} {
    set outer {}
    set inner {}
    foreach pair $pairs {
        lappend outer [lindex $pair 0]
        set inner [linsert $inner 0 [lindex $pair 1]]
    }
    set middle {}
    foreach net $nets {
        if {$net ni $outer && $net ni $inner} {
            lappend middle $net
        }
    }
    if {[llength $middle] > 1} {
        lappend middle [lindex $middle 0]
    }
    return [concat $outer $middle $inner]
}

# Draws rows bottom up, centred on x = 0, and returns a dict with the tracks
# (net -> list of {y x_left x_right}), the matched pairs and the extent of the
# drawing. In a row that holds a pair, a body track runs at both edges of the
# source and drain tracks and above the gate tracks, so the nets of a pair see
# the same neighbours whatever lies above and below the row. Every other row
# is flipped. A finger too narrow for these tracks keeps the tracks in the
# order of first use.
proc column::draw_rows {rows body {taps 0} {pairs {}}} {
    variable island_gap
    variable track_width
    variable track_space
    variable row_gap
    set tracks [dict create]
    set y_bottom 0.0
    set x_extent 0.0
    set y_cursor 0.0
    set first 1
    set strips {}
    set flip 0
    foreach row $rows {
        set type [dict get $row type]
        set w [dict get $row w]
        set l [dict get $row l]
        set nf [dict get $row nf]
        check_device $type $w $l $nf
        lassign [row_nets $row $body] sd_nets gate_nets
        set sd_pairs [row_pairs $sd_nets $pairs $flip]
        set gate_pairs [row_pairs $gate_nets $pairs $flip]
        set flip [expr {!$flip}]
        set sd_order $sd_nets
        if {[llength $sd_pairs]} {
            set sd_order [track_order [lsearch -all -inline -not -exact $sd_nets $body] $sd_pairs]
            if {$body in $sd_nets} {
                set sd_order [list $body {*}$sd_order $body]
            }
        }
        if {[track_span [llength $sd_order]] <= $w - 0.2} {
            set sd_nets $sd_order
        }
        if {[llength $gate_pairs]} {
            set gate_nets [track_order $gate_nets $gate_pairs]
            if {$body in $sd_nets} {
                lappend gate_nets $body
            }
        }
        if {[track_span [llength $sd_nets]] > $w - 0.2} {
            error "finger width $w um is too narrow for [llength $sd_nets] source and drain tracks"
        }
        set bar [gate_bar_height [llength $gate_nets]]
        set contact [gate_contact_offset $type]
        set poly_reach [expr {$contact + 0.165}]
        if {$first} {
            set y_centre [expr {$w / 2.0 + $poly_reach + $row_gap}]
            set first 0
        } else {
            if {$taps} {
                set strip [expr {$y_cursor + 0.75}]
                tap_strip $type $strip [expr {max($x_extent, [row_width $row] / 2.0)}]
                lappend strips $strip
                set y_cursor [expr {$strip + 0.25}]
            }
            set y_centre [expr {$y_cursor + $row_gap + $poly_reach + $w / 2.0}]
        }
        set y_cursor [expr {$y_centre + $w / 2.0 + $contact - 0.115 + $bar}]
        set pitch [finger_pitch $l]
        set half [island_half_width $l $nf]
        set width [row_width $row]
        set x_extent [expr {max($x_extent, $width / 2.0)}]
        set sd_y [dict create]
        set base [expr {$y_centre - [track_span [llength $sd_nets]] / 2.0 + $track_width / 2.0}]
        set index 0
        foreach net $sd_nets {
            dict lappend sd_y $net [expr {$base + $index * ($track_width + $track_space)}]
            incr index
        }
        set bar_bottom [expr {$y_centre + $w / 2.0 + $contact - 0.115}]
        set gate_y [dict create]
        set index 0
        foreach net $gate_nets {
            dict lappend gate_y $net [expr {$bar_bottom + 0.1 + $track_width / 2.0 + $index * ($track_width + $track_space)}]
            incr index
        }
        set cell [device_cell $type $w $l $nf]
        set x [expr {-$width / 2.0 + $half}]
        foreach island [dict get $row islands] {
            place $cell $x $y_centre
            set dummy [expr {[dict exists $island dummy] && [dict get $island dummy]}]
            set left_stripe [expr {$x - $nf * $pitch / 2.0}]
            set right_stripe [expr {$x + $nf * $pitch / 2.0}]
            if {$dummy} {
                rect metal1 [expr {$left_stripe - 0.115}] $bar_bottom [expr {$right_stripe + 0.115}] [expr {$bar_bottom + $bar}]
                for {set k 0} {$k <= $nf} {incr k} {
                    set xs [expr {$left_stripe + $k * $pitch}]
                    rect metal1 [expr {$xs - 0.115}] [expr {$y_centre + $w / 2.0 - 0.3}] [expr {$xs + 0.115}] [expr {$bar_bottom + 0.1}]
                    foreach y [dict get $sd_y $body] {
                        via1 $xs $y
                    }
                }
            } else {
                set first_gate [expr {$left_stripe + $pitch / 2.0}]
                set last_gate [expr {$right_stripe - $pitch / 2.0}]
                rect metal1 [expr {$first_gate - $l / 2.0 + 0.02}] $bar_bottom [expr {$last_gate + $l / 2.0 - 0.02}] [expr {$bar_bottom + $bar}]
                foreach y [dict get $gate_y [dict get $island gate]] {
                    via1 $x $y
                }
                set mirrored [expr {[dict exists $island mirror] && [dict get $island mirror]}]
                for {set k 0} {$k <= $nf} {incr k} {
                    set xs [expr {$left_stripe + $k * $pitch}]
                    set net [expr {($k % 2 == 0) != $mirrored ? [dict get $island source] : [dict get $island drain]}]
                    foreach y [dict get $sd_y $net] {
                        via1 $xs $y
                    }
                }
            }
            set x [expr {$x + 2.0 * $half + $island_gap}]
        }
        foreach places [list $sd_y $gate_y] {
            dict for {net ys} $places {
                foreach y $ys {
                    dict lappend tracks $net [list $y [expr {-$width / 2.0}] [expr {$width / 2.0}]]
                }
            }
        }
    }
    return [dict create tracks $tracks pairs $pairs strips $strips x_extent $x_extent y_bottom $y_bottom \
        y_top [expr {$y_cursor + 0.6}]]
}

# Half of each unit count is spread evenly over the left half and the right
# half mirrors the left. The odd units sit together in the middle, so with one
# odd count every device shares the centroid. When two of the odd counts are
# equal, those two devices are a matched pair: they take the ends of the
# middle, and the right half mirrors the left with the two exchanged, so that
# each sees the other's surroundings mirrored. Their centroids then lie off
# the middle by less than a unit pitch.
proc column::centroid_order {counts} {
    set keyed {}
    set device 0
    set odd {}
    foreach count $counts {
        set half [expr {$count / 2}]
        for {set k 0} {$k < $half} {incr k} {
            lappend keyed [list [expr {($k + 0.5) / $half}] $device]
        }
        if {$count % 2} {
            lappend odd $device
        }
        incr device
    }
    set left {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend left [lindex $item 1]
    }
    set pair {}
    foreach first $odd {
        foreach second $odd {
            if {$first < $second && [lindex $counts $first] == [lindex $counts $second]} {
                lappend pair [list $first $second]
            }
        }
    }
    if {[llength $pair] != 1} {
        return [concat $left $odd [lreverse $left]]
    }
    lassign [lindex $pair 0] a b
    set others [lsearch -all -inline -not -regexp $odd "^($a|$b)\$"]
    set right [lmap device [lreverse $left] {
        expr {$device == $a ? $b : ($device == $b ? $a : $device)}
    }]
    return [concat $left $a $others $b $right]
}

# A well or substrate tie across the rows, 0.5 um tall, so that no diffusion
# lies farther from a tap than the latch-up rules allow.
proc column::tap_strip {type y half_width} {
    if {$type eq "p"} {
        lassign {mvnsd mvnsc} tap contact
    } else {
        lassign {mvpsd mvpsc} tap contact
    }
    foreach layer [list $tap locali metal1] {
        rect $layer [expr {-$half_width}] [expr {$y - 0.25}] $half_width [expr {$y + 0.25}]
    }
    foreach layer [list $contact viali] {
        rect $layer [expr {-$half_width + 0.2}] [expr {$y - 0.085}] [expr {$half_width - 0.2}] [expr {$y + 0.085}]
    }
}
