# Common-centroid pair: rows alternate ABBA and BAAB, each row ends in a dummy
# on both sides, and every net reaches straps on both sides.
proc column::diffpair {name parameters} {
    set defaults {type p w 1 l 1 fingers 4 rows 1 \
        gate_a gate_a gate_b gate_b drain_a drain_a drain_b drain_b source source body body}
    set request [column::merge_request diffpair $defaults $parameters]
    dict with request {}
    column::check_device $type $w $l 1
    column::check_count "row count" $rows [dict get $column::count_limits rows]
    column::check_count "finger count" $fingers [dict get $column::count_limits fingers]
    if {$fingers < 2 || $fingers % (2 * $rows) != 0} {
        error "finger count '$fingers' must be a positive multiple of [expr {2 * $rows}] for an ABBA centroid in $rows rows"
    }
    column::check_nets [list gate_a $gate_a gate_b $gate_b drain_a $drain_a drain_b $drain_b \
        source $source body $body]
    set segment [expr {$fingers / (2 * $rows)}]
    set a [dict create gate $gate_a source $source drain $drain_a]
    set b [dict create gate $gate_b source $source drain $drain_b]
    set dummy [dict create dummy 1]
    set layout_rows {}
    for {set r 0} {$r < $rows} {incr r} {
        if {$r % 2 == 0} {
            set islands [list $dummy $a $b $b $a $dummy]
        } else {
            set islands [list $dummy $b $a $a $b $dummy]
        }
        lappend layout_rows [dict create type $type w $w l $l nf $segment islands $islands]
    }
    column::new_cell $name
    set drawn [column::draw_rows $layout_rows $body 1 [list [list $gate_a $gate_b] [list $drain_a $drain_b]]]
    set straps [column::draw_straps $drawn $body]
    set index 1
    foreach net [list $gate_a $gate_b $drain_a $drain_b $source] {
        column::label_port $net $index metal3 {*}[dict get $straps ports $net]
        incr index
    }
    return [dict merge $straps [dict create cell $name]]
}
