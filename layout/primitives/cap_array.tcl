namespace eval column {
    variable mim_limits {min 2.0 max 30.0}
    variable mim_bottom_surround 0.5
    variable mim_top_inset 0.195
    # Unrelated metal 3 stays this far from a MIM's capm (Magic's capm.11, the
    # deck's capm.2b_a).
    variable capm_clearance 1.34
    variable bottom_track_width 0.2
    variable bottom_track_pitch 0.38
    variable top_track_width 1.6
    variable via4_size 1.18
    variable top_bus_width 1.5
    variable lane_space 0.3
    variable lane_stub 2.0
    variable lane_bus_width 0.5
    variable lane_bus_pitch 3.0
    variable via_gap 0.1
}

# One MIM unit from the kit's generator. The bottom plate's surround is widened
# so that a via2 fits beside the capm. The kit's MIM contact cannot take a via
# above it, so the contact covers only a strip of the given width on the west
# side of the capm, and a metal 4 landing over the rest takes the via4s. The
# landing reaches on over the bottom plate up to its metal 4 strip, because
# Magic's extraction does not count metal 3 as a shield between metal 5 and
# metal 2, and the top plate tracks would otherwise couple to the bottom plate
# tracks. The geometry is returned relative to the capm's centre, with the
# cell's offset from that centre.
proc column::mim_unit {w l contact} {
    variable mim_bottom_surround
    variable mim_top_inset
    variable mim_units
    set name [string map {. p} [format "column_mim_w%.2f_l%.2f_c%.2f" $w $l $contact]]
    if {[info exists mim_units] && [dict exists $mim_units $name] && [cellname list exists $name] ne "0"} {
        return [dict get $mim_units $name]
    }
    if {[cellname list exists $name] ne "0"} {
        error "cell $name exists but was not drawn by column::mim_unit"
    }
    set parent [cellname list self]
    cellname create $name
    load $name
    box values 0 0 0 0
    set coverage [format "+%.6f" [expr {100.0 * $contact / ($w - 0.4)}]]
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $w l $l bot_surround $mim_bottom_surround ccov $coverage]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    set saved [units]
    units microns
    select clear
    box values -100um -100um 100um 100um
    select area mimcap
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    select area mimcc
    lassign [select bbox] kx1 ky1 kx2 ky2
    select clear
    select area metal3
    lassign [select bbox] mx1 my1 mx2 my2
    select clear
    box values ${cx2}um -100um 100um 100um
    select area metal4
    lassign [select bbox] sx1 sy1 sx2 sy2
    select clear
    units {*}$saved
    set landing_east [expr {$sx1 - [landing_space $l]}]
    rect metal4 [expr {$cx1 + $mim_top_inset}] [expr {$cy1 + $mim_top_inset}] \
        $landing_east [expr {$cy2 - $mim_top_inset}]
    if {$parent ne ""} {
        load $parent
    }
    if {abs(($cx2 - $cx1) - $w) > 1e-6 || abs(($cy2 - $cy1) - $l) > 1e-6} {
        error "the kit drew a $w um by $l um MIM as [expr {$cx2 - $cx1}] um by [expr {$cy2 - $cy1}] um"
    }
    set xc [expr {($cx1 + $cx2) / 2.0}]
    set yc [expr {($cy1 + $cy2) / 2.0}]
    set unit [dict create cell $name offset [list $xc $yc] contact_east [expr {$kx2 - $xc}] \
        landing_east [expr {$landing_east - $xc}] \
        metal3 [list [expr {$mx1 - $xc}] [expr {$my1 - $yc}] [expr {$mx2 - $xc}] [expr {$my2 - $yc}]] \
        strip [list [expr {$sx1 - $xc}] [expr {$sy1 - $yc}] [expr {$sx2 - $xc}] [expr {$sy2 - $yc}]]]
    dict set mim_units $name $unit
    return $unit
}

# Metal 4 beside a landing wider than 3 um keeps the wide-metal spacing.
proc column::landing_space {l} {
    variable mim_top_inset
    return [expr {$l - 2 * $mim_top_inset > 3.0 ? 0.4 : 0.3}]
}

# A via2 with the metal 2 pad that its enclosure needs on a narrow track.
proc column::via2_shapes {x y} {
    return [list [list metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]] \
        [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]]
}

# The smallest odd-by-odd grid that holds the units, no wider than tall and
# at most about twice as tall as wide, so that it suits a vertical strip.
proc column::cap_grid {units} {
    set best {}
    for {set columns 1} {$columns * $columns <= 4 * $units + 4} {incr columns 2} {
        for {set rows $columns} {$rows <= 2 * $columns + 1} {incr rows 2} {
            if {$rows * $columns < $units} {
                continue
            }
            set key [list [expr {$rows * $columns}] [expr {$rows - $columns}]]
            if {$best eq "" || [lindex $key 0] < [lindex $best 0] || \
                    ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1])} {
                set best [list {*}$key $columns $rows]
            }
            break
        }
    }
    return [lrange $best 2 3]
}

# Bit of every grid place, as {column row bit} with the centre at {0 0} and -1
# for a dummy. The LSB takes the centre and every other bit takes places in
# pairs about it. The pairs are taken by distance from the centre, and the bits
# are dealt over them in ruler order, so that each bit spreads from the middle
# of the array to its edge. Pairs left over are the farthest ones.
proc column::cap_places {bits columns rows pitch_x pitch_y} {
    set half_columns [expr {($columns - 1) / 2}]
    set half_rows [expr {($rows - 1) / 2}]
    set pairs {}
    for {set row 0} {$row <= $half_rows} {incr row} {
        for {set column [expr {-$half_columns}]} {$column <= $half_columns} {incr column} {
            if {$row == 0 && $column <= 0} {
                continue
            }
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            set angle [expr {atan2($y, $x)}]
            lappend pairs [list [expr {round(($x * $x + $y * $y) * 1e6)}] $angle $column $row]
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -integer -index 0 $pairs]
    set deal {}
    for {set bit 1} {$bit < $bits} {incr bit} {
        set count [expr {1 << ($bit - 1)}]
        for {set k 0} {$k < $count} {incr k} {
            lappend deal [list [expr {(2.0 * $k + 1) / (2 * $count)}] $bit]
        }
    }
    set deal [lsort -real -index 0 $deal]
    set places [list [list 0 0 0]]
    set index 0
    foreach pair $pairs {
        lassign $pair distance angle column row
        set bit -1
        if {$index < [llength $deal]} {
            set bit [lindex $deal $index 1]
        }
        lappend places [list $column $row $bit] [list [expr {-$column}] [expr {-$row}] $bit]
        incr index
    }
    return $places
}

# Every way to lay out the given count of each value in a sequence.
proc column::deals {counts length} {
    if {$length == 0} {
        return [list {}]
    }
    set result {}
    foreach value [lsort -integer [dict keys $counts]] {
        set left [dict get $counts $value]
        if {$left == 0} {
            continue
        }
        set rest $counts
        dict set rest $value [expr {$left - 1}]
        foreach tail [deals $rest [expr {$length - 1}]] {
            lappend result [list $value {*}$tail]
        }
    }
    return $result
}

# Lanes for a split top: the bit of the lane in each gap between rows, keyed
# by the row below the gap, or -1 for an empty gap. Each unit must touch a
# lane of its own bit above or below its row.
proc column::lane_choices {bit_at half_columns half_rows} {
    set ring_row [expr {$half_rows + 1}]
    set row_bits [dict create]
    for {set row [expr {-$ring_row}]} {$row <= $ring_row} {incr row} {
        set found {}
        for {set column [expr {-$half_columns}]} {$column <= $half_columns} {incr column} {
            set key [list $column $row]
            if {[dict exists $bit_at $key] && [dict get $bit_at $key] >= 0} {
                lappend found [dict get $bit_at $key]
            }
        }
        dict set row_bits $row [lsort -integer -unique $found]
    }
    set choices [list [dict create]]
    for {set gap [expr {-$ring_row}]} {$gap < $ring_row} {incr gap} {
        set options [lsort -integer -unique [list -1 {*}[dict get $row_bits $gap] \
            {*}[dict get $row_bits [expr {$gap + 1}]]]]
        set next {}
        foreach lanes $choices {
            foreach bit $options {
                set below [expr {[dict exists $lanes [expr {$gap - 1}]] ? [dict get $lanes [expr {$gap - 1}]] : -1}]
                set reached 1
                foreach need [dict get $row_bits $gap] {
                    if {$need != $bit && $need != $below} {
                        set reached 0
                    }
                }
                if {$reached} {
                    lappend next [dict merge $lanes [dict create $gap $bit]]
                }
            }
        }
        set choices $next
    }
    return $choices
}

# Places of other bits and dummies, the ring's included, beside each lane
# from the west edge of the ring to the lane's last unit.
proc column::lane_cost {bit_at lanes half_columns} {
    set cost 0
    dict for {gap bit} $lanes {
        if {$bit < 0} {
            continue
        }
        set rows [list $gap [expr {$gap + 1}]]
        set last ""
        foreach row $rows {
            for {set column [expr {-$half_columns}]} {$column <= $half_columns} {incr column} {
                set key [list $column $row]
                if {[dict exists $bit_at $key] && [dict get $bit_at $key] == $bit} {
                    set last $column
                }
            }
        }
        if {$last eq ""} {
            error "lane of bit $bit above row $gap touches no unit of its bit"
        }
        foreach row $rows {
            for {set column [expr {-$half_columns - 1}]} {$column <= $last} {incr column} {
                set key [list $column $row]
                if {![dict exists $bit_at $key] || [dict get $bit_at $key] != $bit} {
                    incr cost
                }
            }
        }
    }
    return $cost
}

# The candidate with the least lane cost, and of those the one with the
# fewest lanes, the first in the list on a tie. Candidates are lists that
# start with the cost and the lane count.
proc column::cheapest {candidates} {
    if {[llength $candidates] == 0} {
        error "no candidate to choose from"
    }
    return [lindex [lsort -integer -index 0 [lsort -integer -index 1 $candidates]] 0]
}

# Bits of the grid places for a split top, in the form of cap_places, with
# the lanes that join each bit's top plates in the gaps between rows. Of the
# point-symmetric placements in which every unit touches a lane of its bit,
# the cheapest is taken.
proc column::split_places {bits columns rows} {
    if {$bits > 4} {
        error "a split top takes at most 4 bits, not $bits"
    }
    set half_columns [expr {($columns - 1) / 2}]
    set half_rows [expr {($rows - 1) / 2}]
    set pairs {}
    for {set row 0} {$row <= $half_rows} {incr row} {
        for {set column [expr {-$half_columns}]} {$column <= $half_columns} {incr column} {
            if {$row > 0 || $column > 0} {
                lappend pairs [list $column $row]
            }
        }
    }
    set counts [dict create]
    set spare [llength $pairs]
    for {set bit 1} {$bit < $bits} {incr bit} {
        dict set counts $bit [expr {1 << ($bit - 1)}]
        incr spare [expr {-(1 << ($bit - 1))}]
    }
    if {$spare < 0} {
        error "$columns by $rows places are too few for $bits bits"
    }
    dict set counts -1 $spare
    set candidates {}
    foreach deal [deals $counts [llength $pairs]] {
        set bit_at [dict create [list 0 0] 0]
        foreach pair $pairs bit $deal {
            lassign $pair column row
            dict set bit_at [list $column $row] $bit
            dict set bit_at [list [expr {-$column}] [expr {-$row}]] $bit
        }
        foreach lanes [lane_choices $bit_at $half_columns $half_rows] {
            lappend candidates [list [lane_cost $bit_at $lanes $half_columns] \
                [llength [lsearch -all -not -exact [dict values $lanes] -1]] $bit_at $lanes]
        }
    }
    if {[llength $candidates] == 0} {
        error "no placement of $bits bits in $columns by $rows lets every unit touch a lane of its bit"
    }
    lassign [cheapest $candidates] cost count bit_at lanes
    set places {}
    dict for {place bit} $bit_at {
        lappend places [list {*}$place $bit]
    }
    return [dict create places [lsort -integer -index 0 [lsort -integer -index 1 $places]] lanes $lanes cost $cost]
}

proc column::check_cap_size {what value} {
    variable mim_limits
    check_size "unit $what" $value [dict get $mim_limits min] [dict get $mim_limits max] \
        "the largest side that the kit's cap_mim_m3_1 generator draws"
    if {abs($value * 100 - round($value * 100)) > 1e-6} {
        error "unit $what $value um is off the 0.01 um grid"
    }
}

# Binary-weighted cap_mim_m3_1 array of equal units in common centroid inside a
# ring of dummy units. Bottom plates drop by via2 to vertical metal 2 tracks,
# one for each bottom net under every column, which meet metal 3 buses below
# the array. A common top plate rises by via4 to a horizontal metal 5 track
# over every row, which meets a metal 4 bus west of the array. The top track
# lies over the capm rows and the bottom tracks under the bottom plates, so the
# two only cross where a bottom plate lies between them. A split top has no
# metal 5: each unit's landing reaches by a metal 4 stub into a lane of its
# own bit in the gap above or below its row (see split_places), and the lanes
# run west out of the ring to a metal 3 bus for each bit. Dummies have both
# plates on the shield net, and the ring's bottom plates are joined into one
# loop.
proc column::cap_array {name parameters} {
    variable mim_top_inset
    variable capm_clearance
    variable bottom_track_width
    variable bottom_track_pitch
    variable top_track_width
    variable via4_size
    variable via_gap
    variable top_bus_width
    variable lane_space
    variable lane_stub
    variable lane_bus_width
    variable lane_bus_pitch
    set defaults {bits 4 w 2 l 2 top common bottom_nets {} top_nets {} shield shield}
    set request [column::merge_request cap_array $defaults $parameters]
    dict with request {}
    if {![regexp {^[1-9][0-9]*$} $bits] || $bits > 8} {
        error "bit count '$bits' is not an integer from 1 to 8"
    }
    check_cap_size width $w
    check_cap_size length $l
    if {$top ni {common split}} {
        error "unknown top mode '$top': use common or split"
    }
    if {$bottom_nets eq ""} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend bottom_nets bottom$bit
        }
    }
    if {$top_nets eq ""} {
        if {$top eq "common"} {
            set top_nets top
        } else {
            for {set bit 0} {$bit < $bits} {incr bit} {
                lappend top_nets top$bit
            }
        }
    }
    if {[llength $bottom_nets] != $bits} {
        error "[llength $bottom_nets] bottom net names for $bits bits"
    }
    set top_count [expr {$top eq "common" ? 1 : $bits}]
    if {[llength $top_nets] != $top_count} {
        error "[llength $top_nets] top net names for a $top top with $bits bits"
    }
    set all [list {*}$bottom_nets {*}$top_nets $shield]
    set nets {}
    set bit 0
    foreach net $bottom_nets {
        lappend nets "bottom net of bit $bit" $net
        incr bit
    }
    set bit 0
    foreach net $top_nets {
        lappend nets [expr {$top eq "common" ? "top net" : "top net of bit $bit"}] $net
        incr bit
    }
    check_nets [list {*}$nets shield $shield]
    set contact [expr {floor(($w - 0.4 - $via_gap - $via4_size) * 100 + 1e-6) / 100.0}]

    set unit [mim_unit $w $l $contact]
    lassign [dict get $unit metal3] m3x1 m3y1 m3x2 m3y2
    lassign [dict get $unit strip] sx1 sy1 sx2 sy2
    lassign [dict get $unit offset] unit_x unit_y
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    set inset $mim_top_inset

    # pitches
    set pitch_x [expr {max($m3x2 + $hw + $capm_clearance, $hw - $m3x1 + $capm_clearance)}]
    set pitch_x [expr {ceil($pitch_x * 100 - 1e-6) / 100.0}]
    set pitch_y [expr {$hl + $capm_clearance - $m3y1}]
    set pitch_y [expr {ceil($pitch_y * 100 - 1e-6) / 100.0}]

    set units [expr {(1 << $bits) - 1}]
    lassign [cap_grid $units] columns rows
    set half_columns [expr {($columns - 1) / 2}]
    set half_rows [expr {($rows - 1) / 2}]
    if {$top eq "common"} {
        set places [cap_places $bits $columns $rows $pitch_x $pitch_y]
        set lanes {}
    } else {
        set split [split_places $bits $columns $rows]
        set places [dict get $split places]
        set lanes [dict get $split lanes]
    }
    set bit_at [dict create]
    foreach place $places {
        dict set bit_at [lrange $place 0 1] [lindex $place 2]
    }

    # Track offsets from a unit's capm centre. The shield's track lies at the
    # west edge of the bottom plate and the bit tracks under the top plate's
    # landing, so that the top tracks reach no bit track past an edge.
    set bottom_order [list $shield {*}$bottom_nets]
    set bottom_offset [dict create $shield [snap [expr {$m3x1 + 0.165}]]]
    set index 0
    foreach net $bottom_nets {
        dict set bottom_offset $net [snap [expr {-$hw + $inset + 0.14 + $index * $bottom_track_pitch}]]
        incr index
    }
    set last [expr {[dict get $bottom_offset [lindex $bottom_nets end]] + 0.14}]
    if {$last > [dict get $unit landing_east] + 1e-9} {
        error "unit width $w um is too narrow for $bits bottom plate tracks, which need [snap [expr {$w + $last - [dict get $unit landing_east]}]] um"
    }
    set via4_x [expr {$hw - $inset - $via4_size / 2.0}]
    # A lane keeps the metal 4 space from the bottom plates' strips, which
    # reach into the gap further than the landings.
    set lane_half [expr {($pitch_y - 2 * $sy2) / 2.0 - $lane_space}]

    set ring_column [expr {$half_columns + 1}]
    set ring_row [expr {$half_rows + 1}]
    set via2_y [expr {$m3y1 + 0.175}]
    set shapes {}
    set instances {}
    for {set row [expr {-$ring_row}]} {$row <= $ring_row} {incr row} {
        for {set column [expr {-$ring_column}]} {$column <= $ring_column} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            lappend instances [list [expr {$x - $unit_x}] [expr {$y - $unit_y}]]
            set bit -1
            if {[dict exists $bit_at [list $column $row]]} {
                set bit [dict get $bit_at [list $column $row]]
            }
            if {$bit >= 0 && $top eq "common"} {
                set bottom [lindex $bottom_nets $bit]
                lappend shapes [list via4 [expr {$x + $via4_x - $via4_size / 2.0}] [expr {$y - $via4_size / 2.0}] \
                    [expr {$x + $via4_x + $via4_size / 2.0}] [expr {$y + $via4_size / 2.0}]]
            } elseif {$bit >= 0} {
                set bottom [lindex $bottom_nets $bit]
                # stubs into the lanes of this bit
                set edge [expr {$hl - $inset - 0.2}]
                foreach gap [list [expr {$row - 1}] $row] side {-1 1} {
                    if {[dict exists $lanes $gap] && [dict get $lanes $gap] == $bit} {
                        set lane_y [expr {($gap + 0.5) * $pitch_y}]
                        lappend shapes [list metal4 [expr {$x - $lane_stub / 2.0}] [expr {$y + $side * $edge}] \
                            [expr {$x + $lane_stub / 2.0}] [expr {$lane_y + $side * $lane_half}]]
                    }
                }
            } else {
                set bottom $shield
                set bridge [expr {min(1.0, $l - 2 * $inset)}]
                lappend shapes [list metal4 [expr {$x + $sx1 - 0.6}] [expr {$y - $bridge / 2.0}] \
                    [expr {$x + $sx1 + 0.2}] [expr {$y + $bridge / 2.0}]]
            }
            if {abs($column) <= $half_columns} {
                lappend shapes {*}[via2_shapes [expr {$x + [dict get $bottom_offset $bottom]}] [expr {$y + $via2_y}]]
            }
            # ring loop of bottom plates
            if {abs($row) == $ring_row && $column < $ring_column} {
                lappend shapes [list metal3 [expr {$x + $m3x2}] [expr {$y + $m3y1}] \
                    [expr {$x + $pitch_x + $m3x1}] [expr {$y + $m3y2}]]
            }
            # The links down the ring's sides are narrow, since the split
            # top's lanes cross the west one. At 3.2 um they still merge into
            # the plates' wide metal, which keeps Magic's wide-spacing halo
            # check from splitting them.
            if {abs($column) == $ring_column && $row < $ring_row} {
                lappend shapes [list metal3 [expr {$x + $m3x1}] [expr {$y + $m3y2}] \
                    [expr {$x + $m3x1 + 3.2}] [expr {$y + $pitch_y + $m3y1}]]
            }
        }
    }
    set south [expr {-$ring_row * $pitch_y}]
    set north [expr {$ring_row * $pitch_y}]
    set west [expr {-$ring_column * $pitch_x}]
    set east [expr {$ring_column * $pitch_x}]
    set ports [dict create]

    # bottom buses south of the array
    set bus_width 0.6
    set bus_gap 0.4
    set left [expr {-$half_columns * $pitch_x + [tcl::mathfunc::min {*}[dict values $bottom_offset]] - 0.45}]
    set right [expr {$half_columns * $pitch_x + [tcl::mathfunc::max {*}[dict values $bottom_offset]] + 0.45}]
    set bus_top [expr {$south - $hl - $capm_clearance - 0.06}]
    set index 0
    foreach net $bottom_order {
        set y2 [expr {$bus_top - $index * ($bus_width + $bus_gap)}]
        set y1 [expr {$y2 - $bus_width}]
        lappend shapes [list metal3 $left $y1 $right $y2]
        dict set ports $net [list $left $y1 $right $y2 metal3]
        for {set column [expr {-$half_columns}]} {$column <= $half_columns} {incr column} {
            set xv [expr {$column * $pitch_x + [dict get $bottom_offset $net]}]
            set yv [expr {($y1 + $y2) / 2.0}]
            lappend shapes {*}[via2_shapes $xv $yv]
        }
        incr index
    }
    set bottom_end $y1
    for {set column [expr {-$half_columns}]} {$column <= $half_columns} {incr column} {
        foreach net $bottom_order {
            set xv [expr {$column * $pitch_x + [dict get $bottom_offset $net]}]
            lappend shapes [list metal2 [expr {$xv - $bottom_track_width / 2.0}] $bottom_end \
                [expr {$xv + $bottom_track_width / 2.0}] $north]
        }
        set xv [expr {$column * $pitch_x + [dict get $bottom_offset [lindex $bottom_nets 0]]}]
        set yv [expr {$bus_top - $bus_width / 2.0}]
        lappend shapes [list via3 [expr {$xv - 0.16}] [expr {$yv - 0.16}] [expr {$xv + 0.16}] [expr {$yv + 0.16}]]
    }

    # Metal 4 on the shield net covers the tracks and buses south of the
    # array and, under a common top's metal 5, the gaps between rows, so that
    # the top tracks see no bottom track. It steps around the bottom plates'
    # metal 4 strips and keeps well clear of the top plates' landings, which
    # it would load. A split top's lanes take the gaps instead.
    lappend shapes [list metal4 $left $bottom_end $right [expr {$south + $sy1 - 0.4}]]
    if {$top eq "common"} {
        for {set row [expr {-$ring_row}]} {$row < $ring_row} {incr row} {
            set y [expr {$row * $pitch_y}]
            set wide [list [expr {$y + $m3y2 - 0.1}] [expr {$y + $pitch_y + $m3y1 + 0.1}]]
            set narrow [list [expr {$y + $sy2 + 0.3}] [expr {$y + $pitch_y + $sy1 - 0.3}]]
            set from [expr {$west + $m3x1}]
            for {set column [expr {-$ring_column}]} {$column <= $ring_column} {incr column} {
                set x [expr {$column * $pitch_x}]
                lappend shapes [list metal4 $from [lindex $wide 0] [expr {$x + $sx1 - 0.3}] [lindex $wide 1]]
                lappend shapes [list metal4 [expr {$x + $sx1 - 0.3}] [lindex $narrow 0] [expr {$x + $sx2 + 0.3}] [lindex $narrow 1]]
                set from [expr {$x + $sx2 + 0.3}]
            }
            set yv [expr {$y + $pitch_y / 2.0}]
            foreach x [list $west $east] {
                set xv [expr {$x + $m3x1 + 0.3}]
                lappend shapes [list via3 [expr {$xv - 0.16}] [expr {$yv - 0.16}] [expr {$xv + 0.16}] [expr {$yv + 0.16}]]
            }
        }
    }

    if {$top eq "common"} {
        # top bus west of the array
        set low [expr {$south - $top_track_width / 2.0}]
        set high [expr {$north + $top_track_width / 2.0}]
        set x2 [expr {$west + $m3x1 - 0.4}]
        set x1 [expr {$x2 - $top_bus_width}]
        set net [lindex $top_nets 0]
        lappend shapes [list metal4 $x1 $low $x2 $high]
        dict set ports $net [list $x1 $low $x2 $high metal4]
        set top_end [expr {$x1 - 0.2}]
        for {set row [expr {-$ring_row}]} {$row <= $ring_row} {incr row} {
            set xv [expr {($x1 + $x2) / 2.0}]
            set yv [expr {$row * $pitch_y}]
            lappend shapes [list via4 [expr {$xv - $via4_size / 2.0}] [expr {$yv - $via4_size / 2.0}] \
                [expr {$xv + $via4_size / 2.0}] [expr {$yv + $via4_size / 2.0}]]
            lappend shapes [list metal5 $top_end [expr {$yv - $top_track_width / 2.0}] \
                [expr {$east + $hw}] [expr {$yv + $top_track_width / 2.0}]]
        }
        set lane_shapes {}
    } else {
        # lanes, each from its bit's last unit west to the bit's bus
        set bus_x [dict create]
        set index 0
        foreach net $top_nets {
            dict set bus_x $net [expr {$west - $hw - $capm_clearance - $lane_bus_width / 2.0 - $index * $lane_bus_pitch}]
            incr index
        }
        set exits [dict create]
        set lane_shapes {}
        foreach gap [lsort -integer [dict keys $lanes]] {
            set bit [dict get $lanes $gap]
            if {$bit < 0} {
                continue
            }
            set net [lindex $top_nets $bit]
            set last [expr {-$ring_column}]
            foreach place $places {
                lassign $place column row place_bit
                if {$place_bit == $bit && ($row == $gap || $row == $gap + 1)} {
                    set last [expr {max($last, $column)}]
                }
            }
            set xv [dict get $bus_x $net]
            set yv [expr {($gap + 0.5) * $pitch_y}]
            set lane [list metal4 [expr {$xv - $lane_bus_width / 2.0}] [expr {$yv - $lane_half}] \
                [expr {$last * $pitch_x + $lane_stub / 2.0}] [expr {$yv + $lane_half}]]
            lappend shapes $lane
            lappend lane_shapes [list $net {*}[lrange $lane 1 end]]
            lappend shapes [list via3 [expr {$xv - 0.16}] [expr {$yv - 0.16}] [expr {$xv + 0.16}] [expr {$yv + 0.16}]]
            dict lappend exits $net $yv
        }
        foreach net $top_nets {
            set xv [dict get $bus_x $net]
            set x1 [expr {$xv - $lane_bus_width / 2.0}]
            set x2 [expr {$xv + $lane_bus_width / 2.0}]
            set low [expr {[tcl::mathfunc::min {*}[dict get $exits $net]] - $lane_bus_width / 2.0}]
            set high [expr {[tcl::mathfunc::max {*}[dict get $exits $net]] + $lane_bus_width / 2.0}]
            lappend shapes [list metal3 $x1 $low $x2 $high]
            dict set ports $net [list $x1 $low $x2 $high metal3]
        }
        set top_end [expr {[tcl::mathfunc::min {*}[dict values $bus_x]] - $lane_bus_width / 2.0}]
        set high [expr {$north + $m3y2}]
    }

    # extent, with the lower left corner moved to the origin
    set x1 $top_end
    set x2 [expr {max($east + $m3x2, $right)}]
    set y1 $bottom_end
    set y2 [expr {max($north + $m3y2, $high)}]
    set dx [snap [expr {-$x1}]]
    set dy [snap [expr {-$y1}]]

    new_cell $name
    foreach origin $instances {
        place [dict get $unit cell] [expr {[lindex $origin 0] + $dx}] [expr {[lindex $origin 1] + $dy}]
    }
    foreach shape $shapes {
        lassign $shape layer xa ya xb yb
        rect $layer [expr {$xa + $dx}] [expr {$ya + $dy}] [expr {$xb + $dx}] [expr {$yb + $dy}]
    }
    set moved [dict create]
    set index 1
    foreach net $all {
        lassign [dict get $ports $net] xa ya xb yb layer
        set box [list [snap [expr {$xa + $dx}]] [snap [expr {$ya + $dy}]] [snap [expr {$xb + $dx}]] [snap [expr {$yb + $dy}]]]
        label_port $net $index $layer {*}$box
        dict set moved $net [list {*}$box $layer]
        incr index
    }
    set tracks {}
    for {set column [expr {-$half_columns}]} {$column <= $half_columns} {incr column} {
        foreach net $bottom_order {
            lappend tracks [snap [expr {$column * $pitch_x + [dict get $bottom_offset $net] + $dx}]]
        }
    }
    set moved_lanes {}
    foreach lane $lane_shapes {
        lassign $lane net xa ya xb yb
        lappend moved_lanes [list $net [snap [expr {$xa + $dx}]] [snap [expr {$ya + $dy}]] \
            [snap [expr {$xb + $dx}]] [snap [expr {$yb + $dy}]]]
    }
    return [dict create cell $name width [snap [expr {$x2 + $dx}]] height [snap [expr {$y2 + $dy}]] \
        ports $moved columns $columns rows $rows pitch [list $pitch_x $pitch_y] \
        centre [list [snap $dx] [snap $dy]] places $places bottom_tracks $tracks lanes $moved_lanes]
}

# MIM sizes from the xschem netlist: instance -> dict of nets, w, l and count.
# The schematics draw each bit as a vector of unit instances, such as
# C7[127:0], whose counts add up here.
proc column::read_mim_netlist {path} {
    set devices [dict create]
    foreach {word entry} [netlist_instances $path {sky130_fd_pr__cap_mim_m3_1}] {
        foreach key {w l} {
            if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
                error "capacitor $word in $path has no numeric $key"
            }
        }
        if {![string is integer -strict [dict get $entry m]] || [dict get $entry m] < 1} {
            error "capacitor $word in $path has m=[dict get $entry m], not a positive integer"
        }
        if {[llength [dict get $entry nets]] != 2} {
            error "capacitor $word in $path has [llength [dict get $entry nets]] nets, not 2"
        }
        dict set entry count [dict get $entry m]
        set devices [add_instance $devices $word $entry $path capacitor count {nets w l}]
    }
    if {[dict size $devices] == 0} {
        error "netlist $path holds no cap_mim_m3_1"
    }
    return $devices
}

# Bit count, unit size and nets of a binary-weighted bank drawn as C0, C1[1:0],
# C2[3:0] and so on, with equal units and the top plate first.
proc column::mim_bank {devices} {
    set bits [dict size $devices]
    set unit {}
    set bottoms {}
    set tops {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {![dict exists $devices C$bit]} {
            error "capacitor bank has no C$bit among [lsort [dict keys $devices]]"
        }
        set device [dict get $devices C$bit]
        if {[dict get $device count] != (1 << $bit)} {
            error "C$bit has [dict get $device count] units, not [expr {1 << $bit}]"
        }
        set size [list [dict get $device w] [dict get $device l]]
        if {$unit eq ""} {
            set unit $size
        } elseif {$size ne $unit} {
            error "C$bit has [lindex $size 0] um by [lindex $size 1] um units, not [lindex $unit 0] um by [lindex $unit 1] um"
        }
        lappend tops [lindex [dict get $device nets] 0]
        lappend bottoms [lindex [dict get $device nets] 1]
    }
    return [dict create bits $bits w [lindex $unit 0] l [lindex $unit 1] tops $tops bottoms $bottoms]
}
