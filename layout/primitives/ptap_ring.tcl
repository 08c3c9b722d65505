# One closed loop of p-tap, local interconnect and metal 1 around the box.
proc column::ptap_ring {name x1 y1 x2 y2 {width 0.6}} {
    foreach what {x1 y1 x2 y2 width} {
        column::check_coordinate "ring $what" [set $what]
    }
    column::check_ring $x1 $y1 $x2 $y2 $width
    column::new_cell $name
    column::ring_loop mvpsd mvpsc $x1 $y1 $x2 $y2 $width
    column::label_port body 1 metal1 [expr {$x1 - $width}] $y1 $x1 $y2
    return [dict create cell $name inner [list $x1 $y1 $x2 $y2] width $width]
}
