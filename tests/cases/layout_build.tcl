namespace eval layout_case {
    variable ring_width 0.6
}

# Rows drawn by the project's generator inside one guard ring. A row is
# {type w l nf islands}, and an island is dummy or {gate source drain}.
# Returns the inner box of the ring.
proc layout_case::rows_cell {name ring rows {taps 0}} {
    set layout_rows {}
    foreach row $rows {
        lassign $row type w l nf islands
        set drawn_islands {}
        foreach island $islands {
            if {$island eq "dummy"} {
                lappend drawn_islands [dict create dummy 1]
            } else {
                lassign $island gate source drain
                lappend drawn_islands [dict create gate $gate source $source drain $drain]
            }
        }
        lappend layout_rows [dict create type $type w $w l $l nf $nf islands $drawn_islands]
    }
    column::new_cell ${name}_core
    set drawn [column::draw_rows $layout_rows body $taps]
    set core [dict merge [column::draw_straps $drawn body] [dict create cell ${name}_core]]
    column::reference_cell $name $core $ring [dict keys [dict get $core ports]]
    set x [expr {[dict get $core x_extent] + 1.0}]
    return [list [expr {-$x}] [expr {[dict get $core y_bottom] - 1.0}] $x [expr {[dict get $core y_top] + 1.0}]]
}

# Erases a slice of length um from the middle of one side of the ring, across
# its whole width, then paints back the layers that are to stay whole.
proc layout_case::cut {name inner side length erase {restore {}}} {
    variable ring_width
    lassign $inner x1 y1 x2 y2
    set reach [expr {$ring_width + 0.1}]
    set x_middle [expr {($x1 + $x2) / 2.0}]
    set y_middle [expr {($y1 + $y2) / 2.0}]
    set half [expr {$length / 2.0}]
    switch $side {
        left {set slice [list [expr {$x1 - $reach}] [expr {$y_middle - $half}] [expr {$x1 + 0.1}] [expr {$y_middle + $half}]]}
        right {set slice [list [expr {$x2 - 0.1}] [expr {$y_middle - $half}] [expr {$x2 + $reach}] [expr {$y_middle + $half}]]}
        bottom {set slice [list [expr {$x_middle - $half}] [expr {$y1 - $reach}] [expr {$x_middle + $half}] [expr {$y1 + 0.1}]]}
        top {set slice [list [expr {$x_middle - $half}] [expr {$y2 - 0.1}] [expr {$x_middle + $half}] [expr {$y2 + $reach}]]}
        default {error "unknown side '$side'"}
    }
    load ${name}_ring
    lassign $slice sx1 sy1 sx2 sy2
    box values [column::snap $sx1]um [column::snap $sy1]um [column::snap $sx2]um [column::snap $sy2]um
    foreach layer $erase {
        erase $layer
    }
    foreach layer $restore {
        paint $layer
    }
    load $name
}

set status [catch {
    source layout/lib/draw.tcl
    foreach file [lsort [glob layout/primitives/*.tcl]] {
        source $file
    }
    source $env(LAYOUT_CASE)
    column::write_gds $top $env(LAYOUT_GDS)
} message]
if {$status} {
    puts stderr "case $env(LAYOUT_CASE) failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
