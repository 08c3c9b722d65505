set netlist build/xschem/feedback_bank.spice
set bank [column::mim_bank [column::read_mim_netlist $netlist]]
set devices [column::read_netlist $netlist]
set handle [open $netlist r]
regexp -line {^\.subckt\s+feedback_bank\s+(.*)$} [read $handle] -> port_order
close $handle
set port_order [regexp -all -inline {\S+} $port_order]

# switches from the netlist: NMOS M<role>_N<bit> and PMOS M<role>_P<bit>
set switches {}
foreach name [lsort [dict keys $devices]] {
    if {![regexp {^M(.+)_N(\d+)$} $name -> role bit]} {
        continue
    }
    set nmos [dict get $devices $name]
    if {![dict exists $devices M${role}_P$bit]} {
        error "switch $name has no PMOS M${role}_P$bit"
    }
    set pmos [dict get $devices M${role}_P$bit]
    lassign [dict get $nmos nets] n_drain n_gate n_source n_body
    lassign [dict get $pmos nets] p_drain p_gate p_source p_body
    if {[lsort [list $n_drain $n_source]] ne [lsort [list $p_drain $p_source]]} {
        error "the devices of switch $role $bit join different nets"
    }
    if {$n_body ne "vss" || $p_body ne "vdd"} {
        error "switch $role $bit has bodies $n_body and $p_body, not vss and vdd"
    }
    if {$n_drain in [dict get $bank tops] || $n_drain in [dict get $bank bottoms]} {
        lassign [list $n_drain $n_source] plate other
    } else {
        lassign [list $n_source $n_drain] plate other
    }
    set side [expr {$plate in [dict get $bank tops] ? "top" : "bottom"}]
    if {$side eq "bottom" && $plate ni [dict get $bank bottoms]} {
        error "switch $role $bit joins no capacitor plate"
    }
    set switch_cell feedback_bank_[string tolower $role]_$bit
    set drawn [column::tgate $switch_cell [dict create \
        n_width [column::finger_width $nmos] n_length [dict get $nmos l] n_fingers [dict get $nmos fingers] \
        p_width [column::finger_width $pmos] p_length [dict get $pmos l] p_fingers [dict get $pmos fingers] \
        dummies 0 in $plate out $other on $n_gate off $p_gate vdd vdd vss vss]]
    lappend switches [dict create side $side plate $plate out $other on $n_gate off $p_gate drawn $drawn]
}
set array [column::cap_array feedback_bank_array [dict create bits [dict get $bank bits] \
    w [dict get $bank w] l [dict get $bank l] top split \
    top_nets [dict get $bank tops] bottom_nets [dict get $bank bottoms] shield vss]]

# Top plate switches stand in a column west of the array and bottom plate
# switches in a row south of it. Their nets run on metal 3 trunks west of the
# column and south of the row; a net that both groups use runs on one L.
set column_switches {}
set row_switches {}
foreach switch $switches {
    if {[dict get $switch side] eq "top"} {
        lappend column_switches $switch
    } else {
        lappend row_switches $switch
    }
}
proc bank_nets {group} {
    set nets {}
    foreach switch $group {
        foreach key {out on off} {
            lappend nets [dict get $switch $key]
        }
    }
    return [concat [column::unique $nets] vdd vss]
}
set west_nets [column::unique [bank_nets $column_switches]]
set south_nets [column::unique [bank_nets $row_switches]]
set shared {}
foreach net $port_order {
    if {$net in $west_nets && $net in $south_nets} {
        lappend shared $net
    }
}
set west_order {}
set south_order {}
foreach net $port_order {
    if {$net in $west_nets && $net ni $shared} {
        lappend west_order $net
    }
    if {$net in $south_nets && $net ni $shared} {
        lappend south_order $net
    }
}
set west_order [concat $west_order $shared]
set south_order [concat $south_order $shared]

set pitch 0.8
set half 0.2
set gap 1.2
set switch_width 0
set switch_height 0
foreach switch $switches {
    set switch_width [expr {max($switch_width, [dict get $switch drawn width])}]
    set switch_height [expr {max($switch_height, [dict get $switch drawn height])}]
}
# The trunks of nets that only the column uses (the summing node) keep a
# wider space from the shared trunks.
set apart 2.0
set column_x [expr {1.0 + [llength $west_order] * $pitch + $apart}]
set row_y [expr {1.0 + [llength $south_order] * $pitch}]
set array_x [expr {$column_x + $switch_width + 2.0}]
set array_y [expr {$row_y + $switch_height + 1.5}]
set trunk_x [dict create]
set index 0
foreach net $west_order {
    set space [expr {$net in $shared ? $apart : 0.0}]
    dict set trunk_x $net [expr {$column_x - 1.0 - $index * $pitch - $space}]
    incr index
}
set trunk_y [dict create]
set index 0
foreach net $south_order {
    dict set trunk_y $net [expr {$row_y - 1.0 - $index * $pitch}]
    incr index
}

proc bank_wire {layer x1 y1 x2 y2} {
    global half
    column::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}
proc bank_via {layer x y} {
    set size [dict get {via1 0.26 via2 0.28 via3 0.32 via4 1.18} $layer]
    if {$layer eq "via1"} {
        column::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    column::rect $layer [expr {$x - $size / 2.0}] [expr {$y - $size / 2.0}] [expr {$x + $size / 2.0}] [expr {$y + $size / 2.0}]
}
proc bank_port {switch net} {
    lassign [dict get $switch drawn ports $net] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
}

column::new_cell feedback_bank
column::place feedback_bank_array $array_x $array_y
set array_ports [dict get $array ports]

# Top plate switches stand in the column from just above the bottom buses.
# The switches of the nets that only the column uses stand in its middle, so
# that their trunk stays short, and the others at its ends. Each bit's
# switches take the places that keep its bus shortest, counting from the bus's
# lane exits to the switch taps.
set floor 0.0
foreach net [concat [dict get $bank bottoms] vss] {
    set floor [expr {max($floor, [lindex [dict get $array_ports $net] 3])}]
}
set column_y [expr {$array_y + $floor + 1.5}]
set slot [expr {$switch_height + $gap}]
set in_rise [expr {$switch_height / 2.0 + 1.0}]
set middle {}
set ends {}
foreach switch $column_switches {
    if {[dict get $switch out] in $shared} {
        lappend ends $switch
    } else {
        lappend middle $switch
    }
}
set first [expr {([llength $column_switches] - [llength $middle]) / 2}]
set middle_slots {}
set end_slots {}
for {set index 0} {$index < [llength $column_switches]} {incr index} {
    if {$index >= $first && $index < $first + [llength $middle]} {
        lappend middle_slots $index
    } else {
        lappend end_slots $index
    }
}
proc bank_orders {count} {
    if {$count == 0} {
        return [list {}]
    }
    set result {}
    foreach order [bank_orders [expr {$count - 1}]] {
        for {set at 0} {$at < $count} {incr at} {
            lappend result [linsert $order $at [expr {$count - 1}]]
        }
    }
    return $result
}
proc bank_span {placed ports origin bottom slot rise} {
    set reach [dict create]
    foreach {index switch} $placed {
        dict lappend reach [dict get $switch plate] [expr {$bottom + $index * $slot + $rise}]
    }
    set length 0.0
    dict for {net ys} $reach {
        lassign [dict get $ports $net] x1 y1 x2 y2
        lappend ys [expr {$origin + $y1}] [expr {$origin + $y2}]
        set length [expr {$length + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    }
    return $length
}
set best {}
foreach middle_order [bank_orders [llength $middle]] {
    foreach end_order [bank_orders [llength $ends]] {
        set placed {}
        foreach index $middle_slots pick $middle_order {
            lappend placed $index [lindex $middle $pick]
        }
        foreach index $end_slots pick $end_order {
            lappend placed $index [lindex $ends $pick]
        }
        set length [bank_span $placed $array_ports $array_y $column_y $slot $in_rise]
        if {$best eq "" || $length < [lindex $best 0] - 1e-6} {
            set best [list $length $placed]
        }
    }
}
set placed [lindex $best 1]

# A plate tap runs east on metal 4 to its bus, over the other buses, and keeps
# clear of the array's lanes, which run out west to their buses.
set lanes {}
foreach lane [dict get $array lanes] {
    lassign $lane net x1 y1 x2 y2
    lappend lanes [list [expr {$array_x + $x1}] [expr {$array_y + $y1}] [expr {$array_y + $y2}]]
}
proc bank_lane_clear {y x2 lanes} {
    foreach lane $lanes {
        lassign $lane lane_x lane_y1 lane_y2
        if {$lane_x < $x2 && $y > $lane_y1 - 0.9 && $y < $lane_y2 + 0.9} {
            return 0
        }
    }
    return 1
}
set plate_taps [dict create]
set trunk_taps [dict create]
foreach {index switch} [lsort -stride 2 -integer -index 0 $placed] {
    set y [expr {$column_y + $index * $slot}]
    column::place [dict get $switch drawn cell] $column_x $y
    lassign [bank_port $switch [dict get $switch plate]] in_x
    lassign [bank_port $switch [dict get $switch out]] out_x
    lassign [bank_port $switch [dict get $switch on]] on_x on_y1
    lassign [bank_port $switch [dict get $switch off]] off_x off_y1 off_y2
    lassign [dict get $array_ports [dict get $switch plate]] bus_x1 bus_y1 bus_x2
    set bus_x [expr {$array_x + ($bus_x1 + $bus_x2) / 2.0}]
    set at [expr {$y + $in_rise}]
    for {set step 0} {$step < 4 && ![bank_lane_clear $at $bus_x $lanes]} {incr step} {
        set at [expr {$at + 1.5}]
    }
    if {![bank_lane_clear $at $bus_x $lanes]} {
        error "no clear height for the plate tap of [dict get $switch drawn cell]"
    }
    bank_via via3 [expr {$column_x + $in_x}] $at
    bank_wire metal4 [expr {$column_x + $in_x}] $at $bus_x $at
    bank_via via3 $bus_x $at
    dict lappend plate_taps [dict get $switch plate] $at
    set at [expr {$y + $switch_height / 2.0 - 1.0}]
    set to [dict get $trunk_x [dict get $switch out]]
    bank_via via3 [expr {$column_x + $out_x}] $at
    bank_wire metal4 [expr {$column_x + $out_x}] $at $to $at
    bank_via via3 $to $at
    dict lappend trunk_taps [dict get $switch out] $at
    foreach {net gate_x at} [list [dict get $switch on] $on_x [expr {$y + $on_y1 + 0.5}] \
            [dict get $switch off] $off_x [expr {$y + $off_y2 - 0.5}]] {
        set to [dict get $trunk_x $net]
        bank_via via2 [expr {$column_x + $gate_x}] $at
        bank_wire metal2 [expr {$column_x + $gate_x}] $at $to $at
        bank_via via2 $to $at
        dict lappend trunk_taps $net $at
    }
    foreach net {vss vdd} {
        lassign [bank_port $switch $net] ring_x ring_y1 ring_y2
        set at [expr {$y + ($ring_y1 + $ring_y2) / 2.0}]
        set to [dict get $trunk_x $net]
        bank_via via1 [expr {$column_x + $ring_x}] $at
        bank_wire metal2 [expr {$column_x + $ring_x}] $at $to $at
        bank_via via2 $to $at
        dict lappend trunk_taps $net $at
    }
}
set column_top [expr {$column_y + [llength $column_switches] * $slot - $gap}]
# The top buses run on to their taps.
dict for {net ys} $plate_taps {
    lassign [dict get $array_ports $net] x1 y1 x2 y2
    column::rect metal3 [expr {$array_x + $x1}] [expr {min($array_y + $y1, [tcl::mathfunc::min {*}$ys] - 0.25)}] \
        [expr {$array_x + $x2}] [expr {max($array_y + $y2, [tcl::mathfunc::max {*}$ys] + 0.25)}]
}

# bottom plate switches; a switch's riser to its bus keeps clear of the
# array's metal 2 tracks, and the n-wells of neighbours keep 2 um apart
set tracks {}
foreach track [dict get $array bottom_tracks] {
    lappend tracks [expr {$array_x + $track}]
}
proc bank_clear {x tracks} {
    foreach track $tracks {
        if {abs($x - $track) < 0.8} {
            return 0
        }
    }
    return 1
}
set row_gap 2.2
set x $column_x
set risers {}
foreach switch $row_switches {
    set width [dict get $switch drawn width]
    set height [dict get $switch drawn height]
    lassign [bank_port $switch [dict get $switch plate]] in_x in_y1 in_y2
    lassign [bank_port $switch [dict get $switch out]] out_x out_y1
    lassign [bank_port $switch [dict get $switch on]] on_x on_y1
    lassign [bank_port $switch [dict get $switch off]] off_x off_y1 off_y2
    for {set step 0} {$step < 200 && ![bank_clear [expr {$x + $in_x}] $tracks]} {incr step} {
        set x [expr {$x + 0.5}]
    }
    if {![bank_clear [expr {$x + $in_x}] $tracks]} {
        error "no place for the riser of [dict get $switch drawn cell]"
    }
    column::place [dict get $switch drawn cell] $x $row_y
    set riser [expr {$x + $in_x}]
    lassign [dict get $array_ports [dict get $switch plate]] bus_x1 bus_y1 bus_x2 bus_y2
    set bus_y [expr {$array_y + ($bus_y1 + $bus_y2) / 2.0}]
    set top [expr {$row_y + $in_y2 - 0.5}]
    bank_via via2 $riser $top
    bank_wire metal2 $riser $top $riser $bus_y
    bank_via via2 $riser $bus_y
    dict lappend risers [dict get $switch plate] $riser
    foreach {net strap_x at layer via} [list \
            [dict get $switch out] $out_x [expr {$row_y + $out_y1 + 0.5}] metal4 via3 \
            [dict get $switch on] $on_x [expr {$row_y + $on_y1 + 0.5}] metal2 via2 \
            [dict get $switch off] $off_x [expr {$row_y + $off_y2 - 0.5}] metal4 via3] {
        set to [dict get $trunk_y $net]
        bank_via $via [expr {$x + $strap_x}] $at
        bank_wire $layer [expr {$x + $strap_x}] $at [expr {$x + $strap_x}] $to
        bank_via $via [expr {$x + $strap_x}] $to
    }
    foreach {net ring_x} [list vdd [lindex [bank_port $switch vdd] 0] vss [expr {$width - [lindex [bank_port $switch vss] 0]}]] {
        lassign [bank_port $switch $net] unused ring_y1 ring_y2
        set at [expr {$row_y + ($ring_y1 + $ring_y2) / 2.0}]
        set to [dict get $trunk_y $net]
        bank_via via1 [expr {$x + $ring_x}] $at
        bank_wire metal2 [expr {$x + $ring_x}] $at [expr {$x + $ring_x}] $to
        bank_via via2 [expr {$x + $ring_x}] $to
    }
    set x [expr {$x + $width + $row_gap}]
}
set row_right [expr {$x - $row_gap}]

# The shield bus joins the vss trunk by a riser beside the last switch.
set shield [expr {$row_right + 0.6}]
for {set step 0} {$step < 200 && ![bank_clear $shield $tracks]} {incr step} {
    set shield [expr {$shield + 0.5}]
}
lassign [dict get $array_ports vss] bus_x1 bus_y1 bus_x2 bus_y2
set bus_y [expr {$array_y + ($bus_y1 + $bus_y2) / 2.0}]
bank_via via2 $shield [dict get $trunk_y vss]
bank_wire metal2 $shield [dict get $trunk_y vss] $shield $bus_y
bank_via via2 $shield $bus_y
dict lappend risers vss $shield
set row_right [expr {max($row_right, $shield + 0.5)}]

# bottom buses run on east or west to their risers
foreach {net xs} $risers {
    lassign [dict get $array_ports $net] x1 y1 x2 y2
    set low [expr {min($array_x + $x1, [tcl::mathfunc::min {*}$xs] - 0.3)}]
    set high [expr {max($array_x + $x2, [tcl::mathfunc::max {*}$xs] + 0.3)}]
    column::rect metal3 $low [expr {$array_y + $y1}] $high [expr {$array_y + $y2}]
}

# trunks
set labels [dict create]
foreach net $west_order {
    set xv [dict get $trunk_x $net]
    if {$net in $shared} {
        set bottom [dict get $trunk_y $net]
        set end $column_top
    } else {
        set bottom [tcl::mathfunc::min {*}[dict get $trunk_taps $net]]
        set end [expr {max([tcl::mathfunc::max {*}[dict get $trunk_taps $net]], $bottom + 2.0)}]
    }
    bank_wire metal3 $xv $bottom $xv $end
    dict set labels $net [list [expr {$xv - $half}] [expr {$end - 2.0}] [expr {$xv + $half}] $end]
}
foreach net $south_order {
    set yv [dict get $trunk_y $net]
    set left [expr {[dict exists $trunk_x $net] ? [dict get $trunk_x $net] : $column_x - 0.5}]
    bank_wire metal3 $left $yv $row_right $yv
    if {![dict exists $labels $net]} {
        dict set labels $net [list [expr {$row_right - 2.0}] [expr {$yv - $half}] $row_right [expr {$yv + $half}]]
    }
}
set index 1
foreach net $port_order {
    column::label_port $net $index metal3 {*}[dict get $labels $net]
    incr index
}
