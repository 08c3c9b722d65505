# The palindrome of units cut into consecutive pieces whose sizes read the
# same from both ends, so piece k is piece count-1-k reversed and the rows
# are point-symmetric about the middle of the block.
proc column::split_rows {order count} {
    set total [llength $order]
    column::check_count "row count" $count [dict get $column::count_limits rows]
    if {$count > $total} {
        error "$total units cannot fill $count rows"
    }
    set base [expr {$total / $count}]
    set extra [expr {$total % $count}]
    if {$extra % 2 && $count % 2 == 0} {
        error "$total units cannot be split symmetrically over $count rows"
    }
    set sizes [lrepeat $count $base]
    for {set k 0} {$k < $extra / 2} {incr k} {
        lset sizes $k [expr {[lindex $sizes $k] + 1}]
        set mirror_index [expr {$count - 1 - $k}]
        lset sizes $mirror_index [expr {[lindex $sizes $mirror_index] + 1}]
    }
    if {$extra % 2} {
        set middle [expr {$count / 2}]
        lset sizes $middle [expr {[lindex $sizes $middle] + 1}]
    }
    set pieces {}
    set start 0
    foreach size $sizes {
        lappend pieces [lrange $order $start [expr {$start + $size - 1}]]
        incr start $size
    }
    return $pieces
}

# The order's units cut into rows, each ending in a dummy at both sides, with
# each device's gate, source and drain nets.
proc column::mirror_rows {order count exchanged type w l nf gates sources drains} {
    set total [llength $order]
    set dummy [dict create dummy 1]
    set rows {}
    set position 0
    foreach piece [column::split_rows $order $count] {
        set islands [list $dummy]
        foreach device $piece {
            lappend islands [dict create gate [lindex $gates $device] source [lindex $sources $device] \
                drain [lindex $drains $device] mirror [expr {$exchanged && 2 * $position >= $total}]]
            incr position
        }
        lappend islands $dummy
        lappend rows [dict create type $type w $w l $l nf $nf islands $islands]
    }
    return $rows
}

# Low-voltage cascode mirror. ratio lists the units of the reference and of
# each output. The units form one palindrome, or with a matched pair of odd
# counts a sequence that reverses into itself with the pair exchanged, which
# the mirror rows and the cascode rows each cut into point-symmetric pieces,
# so every device shares the centroid of each block, the pair's nearly. Each row ends in a dummy at both sides, and a
# tap strip runs between rows. With no cascode rows the reference is a diode
# and each output's drain is its output. sources gives each device its own
# source net, for degeneration, in place of the one source.
proc column::mirror {name parameters} {
    set defaults {type n w 1 l 1 cascode_w "" cascode_l 1 nf 2 ratio {1 1} outputs {out} \
        rows 1 cascode_rows 1 in in cascode cascode source source sources {} body body}
    set request [column::merge_request mirror $defaults $parameters]
    dict with request {}
    if {$cascode_w eq ""} {
        set cascode_w $w
    }
    column::check_device $type $w $l $nf
    set cascoded [expr {$cascode_rows ne "0"}]
    if {$cascoded} {
        column::check_count "row count" $cascode_rows [dict get $column::count_limits rows]
        column::check_device $type $cascode_w $cascode_l $nf
    }
    if {[llength $ratio] < 2} {
        error "ratio '$ratio' needs the reference and at least one output"
    }
    if {[llength $outputs] != [llength $ratio] - 1} {
        error "[llength $outputs] output names for [expr {[llength $ratio] - 1}] outputs"
    }
    if {[llength $sources] && [llength $sources] != [llength $ratio]} {
        error "[llength $sources] source names for [llength $ratio] devices"
    }
    set total 0
    foreach units $ratio {
        if {![regexp {^[1-9][0-9]*$} $units]} {
            error "ratio entry '$units' is not a positive integer"
        }
        set total [expr {$total + $units}]
    }
    set limit [dict get $column::count_limits units]
    if {$total > $limit} {
        error "ratio '$ratio' holds $total units, over the limit of $limit, which keeps the cell well inside Magic's coordinates"
    }
    set names [list $in {*}$outputs]
    if {![llength $sources]} {
        set sources [lrepeat [llength $ratio] $source]
    }
    set roles [list in]
    set nets [list in $in]
    set index 1
    foreach net $outputs {
        lappend roles "output $index"
        lappend nets "output $index" $net
        incr index
    }
    if {$cascoded} {
        lappend nets cascode $cascode
    }
    set distinct [column::unique $sources]
    set index 1
    foreach net $distinct {
        lappend nets [expr {[llength $distinct] == 1 ? "source" : "source $index"}] $net
        incr index
    }
    lappend nets body $body
    set middles {}
    if {$cascoded} {
        foreach net $names {
            if {$net eq $in} {
                lappend middles mid_ref
            } elseif {[string match out_* $net]} {
                lappend middles mid_[string range $net 4 end]
            } else {
                lappend middles mid_$net
            }
        }
        foreach role $roles middle $middles {
            lappend nets "inner net of $role" $middle
        }
    }
    column::check_nets $nets
    set drains [expr {$cascoded ? $middles : $names}]
    # Outputs of equal units pair in turn, and so do their inner nets and
    # sources. An output left over with as many units as the reference pairs
    # only its inner net or source with the reference's, because the
    # reference's drain is also the gate.
    set pairs {}
    set waiting [dict create]
    for {set k 1} {$k < [llength $names]} {incr k} {
        set units [lindex $ratio $k]
        if {[dict exists $waiting $units]} {
            set j [dict get $waiting $units]
            lappend pairs [list [lindex $names $j] [lindex $names $k]]
            if {$cascoded} {
                lappend pairs [list [lindex $middles $j] [lindex $middles $k]]
            }
            if {[lindex $sources $j] ne [lindex $sources $k]} {
                lappend pairs [list [lindex $sources $j] [lindex $sources $k]]
            }
            dict unset waiting $units
        } else {
            dict set waiting $units $k
        }
    }
    if {[dict exists $waiting [lindex $ratio 0]]} {
        set k [dict get $waiting [lindex $ratio 0]]
        if {$cascoded} {
            lappend pairs [list [lindex $middles 0] [lindex $middles $k]]
        }
        if {[lindex $sources 0] ne [lindex $sources $k]} {
            lappend pairs [list [lindex $sources 0] [lindex $sources $k]]
        }
    }
    # Where the order exchanges a matched pair between its halves, the second
    # half of the units is drawn mirrored, drain stripe first, so that a turn
    # of the block about its middle maps each unit of one on a unit of the
    # other. A palindrome keeps every unit as it is.
    set order [column::centroid_order $ratio]
    set exchanged [expr {$order ne [lreverse $order]}]
    set layout_rows [column::mirror_rows $order $rows $exchanged $type $w $l $nf \
        [lrepeat [llength $ratio] $in] $sources $drains]
    if {$cascoded} {
        lappend layout_rows {*}[column::mirror_rows $order $cascode_rows $exchanged $type $cascode_w $cascode_l $nf \
            [lrepeat [llength $ratio] $cascode] $middles $names]
    }
    column::new_cell $name
    set drawn [column::draw_rows $layout_rows $body 1 $pairs]
    set straps [column::draw_straps $drawn $body]
    # inner nets keep their names in extraction
    foreach net $middles {
        lassign [dict get $straps ports $net] x1 y1 x2 y2
        box values [column::snap $x1]um [column::snap $y1]um [column::snap $x2]um [column::snap $y2]um
        label $net c metal3
    }
    set ports [list $in {*}$outputs]
    if {$cascoded} {
        lappend ports $cascode
    }
    set index 1
    foreach net [concat $ports [column::unique $sources]] {
        column::label_port $net $index metal3 {*}[dict get $straps ports $net]
        incr index
    }
    return [dict merge $straps [dict create cell $name]]
}
