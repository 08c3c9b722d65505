# The palindrome of units cut into consecutive pieces whose sizes read the
# same from both ends, so piece k is piece count-1-k reversed and the rows
# are point-symmetric about the middle of the block.
proc column::split_rows {order count} {
    set total [llength $order]
    if {![string is integer -strict $count] || $count < 1} {
        error "row count '$count' is not a positive integer"
    }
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

# Low-voltage cascode mirror. ratio lists the units of the reference and of
# each output. The units form one palindrome, which the mirror rows and the
# cascode rows each cut into point-symmetric pieces, so every device shares
# the centroid of each block. Each row ends in a dummy at both sides, and a
# tap strip runs between rows.
proc column::mirror {name parameters} {
    set defaults {type n w 1 l 1 cascode_l 1 nf 2 ratio {1 1} outputs {out} \
        rows 1 cascode_rows 1 in in cascode cascode source source body body}
    set request [dict merge $defaults $parameters]
    foreach key [dict keys $parameters] {
        if {![dict exists $defaults $key]} {
            error "mirror has no parameter '$key'"
        }
    }
    dict with request {}
    column::check_device $type $w $l $nf
    column::check_device $type $w $cascode_l $nf
    if {[llength $ratio] < 2} {
        error "ratio '$ratio' needs the reference and at least one output"
    }
    if {[llength $outputs] != [llength $ratio] - 1} {
        error "[llength $outputs] output names for [expr {[llength $ratio] - 1}] outputs"
    }
    set odd 0
    foreach units $ratio {
        if {![string is integer -strict $units] || $units < 1} {
            error "ratio entry '$units' is not a positive integer"
        }
        incr odd [expr {$units % 2}]
    }
    if {$odd > 1} {
        error "ratio '$ratio' has $odd odd unit counts; a common centroid in one row allows one"
    }
    set names [list $in {*}$outputs]
    set middles {}
    foreach net $names {
        if {$net eq $in} {
            lappend middles mid_ref
        } elseif {[string match out_* $net]} {
            lappend middles mid_[string range $net 4 end]
        } else {
            lappend middles mid_$net
        }
    }
    set order [column::centroid_order $ratio]
    set dummy [dict create dummy 1]
    set layout_rows {}
    foreach piece [column::split_rows $order $rows] {
        set islands [list $dummy]
        foreach device $piece {
            lappend islands [dict create gate $in source $source drain [lindex $middles $device]]
        }
        lappend islands $dummy
        lappend layout_rows [dict create type $type w $w l $l nf $nf islands $islands]
    }
    foreach piece [column::split_rows $order $cascode_rows] {
        set islands [list $dummy]
        foreach device $piece {
            lappend islands [dict create gate $cascode source [lindex $middles $device] drain [lindex $names $device]]
        }
        lappend islands $dummy
        lappend layout_rows [dict create type $type w $w l $cascode_l nf $nf islands $islands]
    }
    column::new_cell $name
    set drawn [column::draw_rows $layout_rows $body 1]
    set straps [column::draw_straps $drawn $body]
    set index 1
    foreach net [list $in {*}$outputs $cascode $source] {
        column::label_port $net $index metal3 {*}[dict get $straps ports $net]
        incr index
    }
    return [dict merge $straps [dict create cell $name]]
}
