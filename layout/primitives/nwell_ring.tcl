# One closed loop of n-tap, local interconnect and metal 1 around the box,
# inside an n-well that covers the box too.
proc column::nwell_ring {name x1 y1 x2 y2 {width 0.6}} {
    foreach what {x1 y1 x2 y2 width} {
        column::check_coordinate "ring $what" [set $what]
    }
    column::check_ring $x1 $y1 $x2 $y2 $width
    column::new_cell $name
    column::rect nwell [expr {$x1 - $width - 0.5}] [expr {$y1 - $width - 0.5}] [expr {$x2 + $width + 0.5}] [expr {$y2 + $width + 0.5}]
    column::ring_loop mvnsd mvnsc $x1 $y1 $x2 $y2 $width
    column::label_port body 1 metal1 [expr {$x1 - $width}] $y1 $x1 $y2
    return [dict create cell $name inner [list $x1 $y1 $x2 $y2] width $width]
}
