namespace eval column {
    variable grid 0.005
    variable track_width 0.4
    variable track_space 0.32
    variable island_gap 0.6
    variable row_gap 0.6
    variable strap_width 0.4
    variable strap_space 0.4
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

proc column::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc column::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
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

# A row is a dict with type, w, l, nf and islands. Each island is a dict with
# gate, source and drain nets, or dummy 1. Stripes alternate source and drain
# from the left. A dummy has every terminal on the body net.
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
                for {set k 0} {$k <= $nf} {incr k} {
                    set xs [expr {$left_stripe + $k * $pitch}]
                    set net [expr {$k % 2 == 0 ? [dict get $island source] : [dict get $island drain]}]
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
    set body_tracks {}
    if {[dict exists $tracks $body]} {
        set body_tracks [dict get $tracks $body]
    }
    return [dict create ports $ports x_extent $outer y_bottom [dict get $drawn y_bottom] \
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

# Instances of a kit model in a netlist, continuation lines joined, as a list
# of the instance name and a dict of its model, the nets before the model and
# its parameters in lower case, with m defaulting to 1.
proc column::netlist_instances {path model} {
    if {![file exists $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set line [string trim $line]
        if {![regexp -nocase {^x} $line] || ![regexp $model $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set model_index [lsearch -regexp $words {^sky130_fd_pr__}]
        set entry [dict create model [lindex $words $model_index] nets [lrange $words 1 [expr {$model_index - 1}]] m 1]
        foreach word [lrange $words [expr {$model_index + 1}] end] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                dict set entry [string tolower $key] $value
            }
        }
        lappend found [lindex $words 0] $entry
    }
    return $found
}

# The members of a vector such as MA[31:0] join one entry, whose count key
# adds up. A name that repeats without an index, or members that differ in
# one of the keys, are refused.
proc column::add_instance {devices word entry path what count keys} {
    set instance [string range $word 1 end]
    set name [regsub {\[\d+\]$} $instance ""]
    if {[dict exists $devices $name]} {
        if {$name eq $instance} {
            error "$what $name appears twice in $path"
        }
        set known [dict get $devices $name]
        foreach key $keys {
            if {[dict get $known $key] ne [dict get $entry $key]} {
                error "instances of $name in $path differ in $key"
            }
        }
        dict set entry $count [expr {[dict get $known $count] + [dict get $entry $count]}]
    }
    dict set devices $name $entry
    return $devices
}

# Device sizes come from the xschem netlist: instance -> dict of nets, type,
# w, l, nf, m and fingers. W is the width of one device of nf fingers. The
# schematics draw a vector of one-finger instances, such as MA[31:0], so that
# each finger gets its own mismatch and corner shift as in the layout, and the
# fingers of a vector add up here.
proc column::read_netlist {path} {
    set devices [dict create]
    foreach {word entry} [netlist_instances $path {sky130_fd_pr__[np]fet_g5v0d10v5}] {
        regexp {sky130_fd_pr__(n|p)fet} [dict get $entry model] -> type
        dict set entry type $type
        foreach key {w l nf m} {
            if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
                error "device $word in $path has no numeric $key"
            }
        }
        foreach key {nf m} {
            if {![string is integer -strict [dict get $entry $key]] || [dict get $entry $key] < 1} {
                error "device $word in $path has $key=[dict get $entry $key], not a positive integer"
            }
        }
        dict set entry fingers [expr {[dict get $entry nf] * [dict get $entry m]}]
        set devices [add_instance $devices $word $entry $path device fingers {type nets w l nf}]
    }
    if {[dict size $devices] == 0} {
        error "netlist $path holds no 5 V device"
    }
    return $devices
}

proc column::finger_width {device} {
    return [expr {double([dict get $device w]) / [dict get $device nf]}]
}

proc column::write_gds {cell path} {
    load $cell
    file mkdir [file dirname $path]
    gds write $path
}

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

# Half of each unit count is spread evenly over the left half, the odd unit
# (if any) sits in the middle, and the right half mirrors the left.
proc column::centroid_order {counts} {
    set keyed {}
    set device 0
    set centre {}
    foreach count $counts {
        set half [expr {$count / 2}]
        for {set k 0} {$k < $half} {incr k} {
            lappend keyed [list [expr {($k + 0.5) / $half}] $device]
        }
        if {$count % 2} {
            set centre $device
        }
        incr device
    }
    set left {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend left [lindex $item 1]
    }
    return [concat $left $centre [lreverse $left]]
}

proc column::unit_count {device unit_fingers} {
    set nf [dict get $device fingers]
    if {$nf % $unit_fingers != 0} {
        error "finger count $nf is not a whole number of $unit_fingers-finger units"
    }
    return [expr {$nf / $unit_fingers}]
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

# The mirror draws every unit at one finger width, and each cascode with as
# many units as the device below it.
proc column::check_mirror_devices {devices pairs} {
    set width {}
    foreach pair $pairs {
        lassign $pair mirror cascode
        foreach name $pair {
            set finger [finger_width [dict get $devices $name]]
            if {$width eq ""} {
                set width $finger
            } elseif {abs($finger - $width) > 1e-9} {
                error "device $name has $finger um fingers, not $width um"
            }
        }
        if {[dict get $devices $mirror fingers] != [dict get $devices $cascode fingers]} {
            error "cascode $cascode has a different finger count from $mirror"
        }
    }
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

proc column::check_ring {x1 y1 x2 y2 width} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "ring box $x1 $y1 $x2 $y2 is empty"
    }
    if {$width < 0.29} {
        error "ring width $width um is under the 0.29 um that a tap contact needs"
    }
}
