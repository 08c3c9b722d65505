namespace eval ota {
    variable netlist build/xschem/ota.spice
    variable gap 3.0
    # head metal of the kit's res_xhigh_po_1p41 array, from the body's end
    variable unit_pitch 1.89
    variable head_inset 0.055
    variable head_length 2.105
    variable head_half_width 0.655
}

proc ota::device {devices name} {
    if {![dict exists $devices $name]} {
        error "the OTA netlist has no device $name"
    }
    return [dict get $devices $name]
}

# Resistor instances by name, the members of a vector joined, with their
# length, nets and count.
proc ota::resistors {path} {
    set groups [dict create]
    foreach {word entry} [column::netlist_instances $path {sky130_fd_pr__res_xhigh_po}] {
        set name [regsub {\[\d+\]$} [string range $word 1 end] ""]
        if {abs([dict get $entry w] - 1.41) > 1e-9} {
            error "resistor $name is [dict get $entry w] um wide, and only the 1.41 um array is drawn"
        }
        if {[dict exists $groups $name]} {
            set known [dict get $groups $name]
            if {[dict get $known nets] ne [dict get $entry nets] || [dict get $known l] != [dict get $entry l]} {
                error "instances of resistor $name differ"
            }
            dict set groups $name count [expr {[dict get $known count] + 1}]
        } else {
            dict set groups $name [dict create l [dict get $entry l] nets [dict get $entry nets] count 1]
        }
    }
    return $groups
}

# One kit array of res_xhigh_po units of one length. groups lists the net of
# one head and the unit count of each group from the left, and every unit's
# other head goes to bottom. A metal 1 bar joins the heads of a group and
# reaches the metal 2 track of its net above the array.
proc ota::resistor_core {name length groups bottom body} {
    variable unit_pitch
    variable head_inset
    variable head_length
    variable head_half_width
    set units 0
    foreach {net count} $groups {
        incr units $count
    }
    set array ${name}_units
    column::new_cell $array
    set parameters [dict merge [sky130::sky130_fd_pr__res_xhigh_po_1p41_defaults] \
        [dict create l $length nx $units guard 0]]
    sky130::sky130_fd_pr__res_xhigh_po_1p41_draw $parameters
    column::new_cell $name
    column::place $array 0 0
    set head_low [expr {$length / 2.0 - $head_inset}]
    set head_high [expr {$head_low + $head_length}]
    set top_nets [column::unique [dict keys $groups]]
    set tracks [dict create]
    set track_y [dict create]
    set y [expr {$head_high + 0.7}]
    foreach net $top_nets {
        dict set track_y $net $y
        set y [expr {$y + 0.72}]
    }
    set bar_top [expr {$y - 0.72 + 0.3}]
    set half [expr {$units * $unit_pitch / 2.0}]
    set first 0
    foreach {net count} $groups {
        set x_left [expr {($first - ($units - 1) / 2.0) * $unit_pitch - $head_half_width}]
        set x_right [expr {($first + $count - 1 - ($units - 1) / 2.0) * $unit_pitch + $head_half_width}]
        column::rect metal1 $x_left $head_low $x_right $bar_top
        for {set k $first} {$k < $first + $count} {incr k} {
            column::via1 [expr {($k - ($units - 1) / 2.0) * $unit_pitch}] [dict get $track_y $net]
        }
        dict lappend tracks $net [list [dict get $track_y $net] -$half $half]
        incr first $count
    }
    set bottom_y [expr {-$head_high - 0.7}]
    column::rect metal1 [expr {-$half + $unit_pitch / 2.0 - $head_half_width}] [expr {$bottom_y - 0.3}] \
        [expr {$half - $unit_pitch / 2.0 + $head_half_width}] [expr {-$head_low}]
    for {set k 0} {$k < $units} {incr k} {
        column::via1 [expr {($k - ($units - 1) / 2.0) * $unit_pitch}] $bottom_y
    }
    dict lappend tracks $bottom [list $bottom_y -$half $half]
    set drawn [dict create tracks $tracks pairs {} strips {} x_extent $half \
        y_bottom [expr {$bottom_y - 0.8}] y_top [expr {$bar_top + 0.6}]]
    return [dict merge [column::draw_straps $drawn $body] [dict create cell $name]]
}

# Single devices in rows, each row a list of islands of one size.
proc ota::single_core {name rows} {
    column::new_cell $name
    set drawn [column::draw_rows $rows body 1]
    return [dict merge [column::draw_straps $drawn body] [dict create cell $name]]
}

proc ota::row {devices names islands} {
    set first [device $devices [lindex $names 0]]
    foreach name $names {
        set device [device $devices $name]
        if {[column::finger_width $device] != [column::finger_width $first] || [dict get $device l] != [dict get $first l]} {
            error "devices $names do not share one size"
        }
    }
    set fingers [dict get $first fingers]
    set all {}
    foreach island $islands {
        lappend all {*}[lrepeat $fingers $island]
    }
    return [dict create type [dict get $first type] w [column::finger_width $first] l [dict get $first l] \
        nf 1 islands $all]
}

# The compensation capacitor from the kit's generator as one column of equal
# squares, whose top plates the kit joins on metal 4 and whose bottom plates
# it joins on metal 3 and a metal 4 strip on the east side.
proc ota::compensation {name devices} {
    set first [lindex $devices 1]
    set count [expr {[llength $devices] / 2}]
    foreach {word entry} $devices {
        if {[dict get $entry w] != [dict get $first w] || [dict get $entry l] != [dict get $first l]} {
            error "the compensation capacitors differ in size"
        }
    }
    column::new_cell $name
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w [dict get $first w] l [dict get $first l] nx 1 ny $count]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    set saved [units]
    units microns
    select clear
    box values -500um -500um 500um 500um
    select area metal3
    lassign [select bbox] x1 y1 x2 y2
    select clear
    units {*}$saved
    return [dict create cell $name x_left $x1 y_bottom $y1 y_top $y2]
}

set devices [column::read_netlist $ota::netlist]
set resistors [ota::resistors $ota::netlist]
set capacitors [column::netlist_instances $ota::netlist {sky130_fd_pr__cap_mim_m3_1}]
if {[dict get [ota::device $devices MPA] fingers] != [dict get [ota::device $devices MPB] fingers]} {
    error "the pair's halves differ in finger count"
}
set pair [ota::device $devices MPA]
set tail_units {MREF MTAIL MBIASN MBIASC}
set sink_units {MSREF MSA MSB}
set cascode_units {MNREP MNA MNB}
column::check_mirror_devices $devices $tail_units {}
column::check_mirror_devices $devices $sink_units {}
column::check_mirror_devices $devices $cascode_units {}
column::check_mirror_devices $devices {MOA MOB} {MQA MQB}
foreach name [list {*}$tail_units {*}$sink_units {*}$cascode_units] {
    if {[dict get [ota::device $devices $name] nf] != 1} {
        error "device $name is not drawn as one-finger instances"
    }
}
proc ota::units_of {devices names} {
    return [lmap name $names {dict get [ota::device $devices $name] fingers}]
}
proc ota::size_of {devices name} {
    set device [ota::device $devices $name]
    return [dict create w [column::finger_width $device] l [dict get $device l]]
}

# blocks from the input up: name, ring, body net and routed nets
set blocks {}
set core [column::diffpair ota_pair_core [dict merge [ota::size_of $devices MPA] [dict create type p \
    fingers [dict get $pair fingers] rows 4 gate_a inp gate_b inm drain_a fold_a drain_b fold_b source tail]]]
lappend blocks [list [column::ringed ota_pair $core nwell] tail {inp inm fold_a fold_b tail}]
set core [column::mirror ota_tail_core [dict merge [ota::size_of $devices MREF] [dict create type p nf 1 \
    ratio [ota::units_of $devices $tail_units] in ibias outputs {tail vbn vcn} source vdd cascode_rows 0 rows 3]]]
lappend blocks [list [column::ringed ota_tail $core nwell] vdd {ibias tail vbn vcn vdd}]
set cascode [ota::size_of $devices MQA]
set core [column::mirror ota_load_core [dict merge [ota::size_of $devices MOA] [dict create type p nf 1 \
    cascode_w [dict get $cascode w] cascode_l [dict get $cascode l] ratio [ota::units_of $devices {MOA MOB}] \
    in mirror outputs {out} cascode vcp source vdd rows 1 cascode_rows 1]]]
lappend blocks [list [column::ringed ota_load $core nwell] vdd {mirror out vcp vdd}]
set core [ota::single_core ota_replica_p_core [list \
    [ota::row $devices MQREP [list [dict create gate vcp source top_replica drain vcp]]]]]
lappend blocks [list [column::ringed ota_replica_p $core nwell] vdd {vcp top_replica}]
set core [column::mirror ota_cascode_core [dict merge [ota::size_of $devices MNA] [dict create type n nf 1 \
    ratio [ota::units_of $devices $cascode_units] in vcn outputs {mirror out} \
    sources {fold_replica fold_a fold_b} cascode_rows 0 rows 1]]]
lappend blocks [list [column::ringed ota_cascode $core ptap] vss {vcn mirror out fold_replica fold_a fold_b}]
set core [column::mirror ota_sink_core [dict merge [ota::size_of $devices MSA] [dict create type n nf 1 \
    ratio [ota::units_of $devices $sink_units] in vbn outputs {fold_a fold_b} \
    sources {sink_reference sink_a sink_b} cascode_rows 0 rows 3]]]
lappend blocks [list [column::ringed ota_sink $core ptap] vss {vbn fold_a fold_b sink_reference sink_a sink_b}]
set core [ota::single_core ota_single_n_core [list \
    [ota::row $devices MSBIAS [list [dict create gate vbn source sink_bias drain vcp]]] \
    [ota::row $devices {MGA MGB} [list [dict create gate fold_a source vss drain fold_a] \
        [dict create gate fold_b source vss drain fold_b]]]]]
lappend blocks [list [column::ringed ota_single_n $core ptap] vss {vbn vcp sink_bias fold_a fold_b vss}]

# resistors: the degeneration in one array with the reference's and the
# bias sink's units between the two sides
foreach name {RDA RDREF RDBIAS RDB RFOLD RTOP} {
    if {![dict exists $resistors $name]} {
        error "the OTA netlist has no resistor $name"
    }
}
set degeneration [dict get $resistors RDA l]
foreach name {RDREF RDBIAS RDB} {
    if {[dict get $resistors $name l] != $degeneration} {
        error "resistor $name is not as long as RDA"
    }
}
set core [ota::resistor_core ota_degeneration_core $degeneration [list \
    sink_a [dict get $resistors RDA count] sink_reference 1 sink_bias 1 sink_b [dict get $resistors RDB count]] \
    body body]
lappend blocks [list [column::ringed ota_degeneration $core ptap] vss {sink_a sink_reference sink_bias sink_b}]
set core [ota::resistor_core ota_fold_resistor_core [dict get $resistors RFOLD l] {fold_replica 1} body body]
lappend blocks [list [column::ringed ota_fold_resistor $core ptap] vss {fold_replica}]
set core [ota::resistor_core ota_top_resistor_core [dict get $resistors RTOP l] {top_replica 1} vdd body]
lappend blocks [list [column::ringed ota_top_resistor $core ptap] vss {top_replica vdd}]
set capacitor [ota::compensation ota_compensation $capacitors]

# stack the blocks, the shield after the pair
column::new_cell ota
set widest 0.0
foreach block $blocks {
    set widest [expr {max($widest, [dict get [lindex $block 0] half_width])}]
}
set trunk_first [expr {-$widest - 2.0}]
set order {vss out vdd mirror vcp vcn top_replica fold_replica vbn sink_reference sink_bias sink_a sink_b \
    fold_a fold_b tail ibias inp inm}
set trunk_last [expr {$trunk_first - ([llength $order] - 1) * $column::trunk_pitch}]
set ports {}
set y $ota::gap
set shield_y {}
foreach block $blocks {
    lassign $block drawn body nets
    set origin [column::snap [expr {$y - [dict get $drawn y_bottom]}]]
    column::place [dict get $drawn cell] 0 $origin
    foreach net $nets {
        lassign [dict get $drawn ports $net] x1 y1 x2 y2
        set track [lindex [dict get $drawn track_ys $net] 0]
        lappend ports [list $net [expr {($x1 + $x2) / 2.0}] [expr {$origin + $track}]]
    }
    lassign [dict get $drawn corner] corner_x corner_y
    lappend ports [list $body $corner_x [expr {$origin + $corner_y}] metal4]
    set y [expr {$origin + [dict get $drawn y_top] + $ota::gap}]
    if {$shield_y eq ""} {
        set shield_y $y
        set y [expr {$y + 1.0 + $ota::gap}]
    }
}

# A metal 4 strip on VSS across the whole width keeps the output's wiring
# above from the input pair below. Trunks pass under it on metal 3.
set shield_low [expr {$shield_y - $ota::gap / 2.0 + 0.5}]
column::rect metal4 [expr {$trunk_last - 0.2}] $shield_low $widest [expr {$shield_low + 1.0}]

# The capacitor's top plate takes a metal 4 stub to the output trunk, and
# its bottom plate a metal 3 stub to the VSS trunk, which is the nearest.
set cap_x [column::snap [expr {$trunk_first + 4.0 - [dict get $capacitor x_left]}]]
set cap_origin [column::snap [expr {$y - [dict get $capacitor y_bottom]}]]
column::place [dict get $capacitor cell] $cap_x $cap_origin
set cap_left [expr {$cap_x + [dict get $capacitor x_left]}]
set cap_middle [expr {$cap_origin + ([dict get $capacitor y_bottom] + [dict get $capacitor y_top]) / 2.0}]
lappend ports [list out [expr {$cap_left + 1.0}] [expr {$cap_middle + 2.0}] metal4]
column::rect metal3 [expr {$trunk_first - 0.2}] [expr {$cap_middle - 2.2}] [expr {$cap_left + 0.5}] [expr {$cap_middle - 1.8}]
lappend ports [list vss [expr {$trunk_first + 1.0}] [expr {$cap_middle - 2.0}] metal4]
lappend ports [list vss [expr {$trunk_first + 1.0}] [expr {$shield_low + 0.5}] metal4]
set trunks [column::route_trunks $ports $order $trunk_first]

set index 1
foreach net {inp inm out vdd vss ibias} {
    column::label_port $net $index metal3 {*}[dict get $trunks $net]
    incr index
}
