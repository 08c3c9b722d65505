source tests/setup.tcl
load_generators

# netlists written for the reader's cases
set cases build/tests/cap_array
file mkdir $cases
proc netlist {name lines} {
    global cases
    set path [file join $cases $name.spice]
    set handle [open $path w]
    puts $handle ".subckt $name top bottom0 bottom1 bottom2"
    foreach line $lines {
        puts $handle $line
    }
    puts $handle ".ends"
    close $handle
    return $path
}
proc unit {name top bottom {size "W=2 L=2"}} {
    return "X$name $top $bottom sky130_fd_pr__cap_mim_m3_1 $size m=1"
}

test cap-bits-zero {no bits} {
    refusal {column::cap_array cap_bits_zero {bits 0}}
} {bit count '0' is not an integer from 1 to 8}

test cap-bits-nine {one bit more than the array holds} {
    refusal {column::cap_array cap_bits_nine {bits 9}}
} {bit count '9' is not an integer from 1 to 8}

test cap-bits-fraction {a fractional bit count} {
    refusal {column::cap_array cap_bits_fraction {bits 2.5}}
} {bit count '2.5' is not an integer from 1 to 8}

test cap-bits-octal {a bit count with a leading zero, which Tcl reads as octal} {
    refusal {column::cap_array cap_bits_octal {bits 010}}
} {bit count '010' is not an integer from 1 to 8}

test cap-bits-hexadecimal {a hexadecimal bit count} {
    refusal {column::cap_array cap_bits_hexadecimal {bits 0x3}}
} {bit count '0x3' is not an integer from 1 to 8}

test cap-bits-space {a bit count with a leading space} {
    refusal {column::cap_array cap_bits_space {bits { 3}}}
} {bit count ' 3' is not an integer from 1 to 8}

test cap-bits-plain {a plain decimal bit count draws that many bits} {
    set drawn [column::cap_array cap_bits_plain {bits 3}]
    lsort [dict keys [dict get $drawn ports]]
} {bottom0 bottom1 bottom2 shield top}

test cap-narrow {a unit width under the kit minimum} {
    refusal {column::cap_array cap_narrow {bits 2 w 1.99 l 2}}
} {unit width 1.99 um is under the kit minimum of 2.0 um}

test cap-short {a unit length under the kit minimum} {
    refusal {column::cap_array cap_short {bits 2 w 2 l 1.99}}
} {unit length 1.99 um is under the kit minimum of 2.0 um}

test cap-wide {a unit width over the kit maximum} {
    refusal {column::cap_array cap_wide {bits 2 w 30.01 l 2}}
} {unit width 30.01 um is over the kit maximum of 30.0 um, the largest side that the kit's cap_mim_m3_1 generator draws}

test cap-text {a size that is not a number} {
    refusal {column::cap_array cap_text {bits 2 w two l 2}}
} {unit width 'two' is not a number of um}

test cap-grid {a size off the 0.01 um grid} {
    refusal {column::cap_array cap_grid {bits 2 w 2.005 l 2}}
} {unit width 2.005 um is off the 0.01 um grid}

test cap-key {an unknown parameter} {
    refusal {column::cap_array cap_key {bits 2 width 2}}
} {cap_array has no parameter 'width'}

test cap-top {an unknown top mode} {
    refusal {column::cap_array cap_top {bits 2 top shared}}
} {unknown top mode 'shared': use common or split}

test cap-bottom-names {bottom net names that do not match the bits} {
    refusal {column::cap_array cap_bottom_names {bits 3 bottom_nets {a b}}}
} {2 bottom net names for 3 bits}

test cap-top-names {a split top with one name} {
    refusal {column::cap_array cap_top_names {bits 2 top split top_nets {t}}}
} {1 top net names for a split top with 2 bits}

test cap-repeated-names {a net name used twice} {
    refusal {column::cap_array cap_repeated_names {bits 2 bottom_nets {a b} shield a}}
} {nets bottom net of bit 0 and shield are both 'a'}

test cap-clash-bottoms {two bits on one bottom net} {
    refusal {column::cap_array cap_clash_bottoms {bits 2 bottom_nets {a a}}}
} {nets bottom net of bit 0 and bottom net of bit 1 are both 'a'}

test cap-clash-plates {a bottom net named like the top net} {
    refusal {column::cap_array cap_clash_plates {bits 2 bottom_nets {a b} top_nets {b}}}
} {nets bottom net of bit 1 and top net are both 'b'}

test cap-clash-tops {two split top plates on one net} {
    refusal {column::cap_array cap_clash_tops {bits 2 top split top_nets {t t}}}
} {nets top net of bit 0 and top net of bit 1 are both 't'}

test cap-clash-shield {the shield on the top net} {
    refusal {column::cap_array cap_clash_shield {bits 2 shield top}}
} {nets top net and shield are both 'top'}

test cap-clash-case {bottom nets whose names differ only in case} {
    refusal {column::cap_array cap_clash_case {bits 2 bottom_nets {Bit bit}}}
} {nets bottom net of bit 0 'Bit' and bottom net of bit 1 'bit' differ only in case, and a netlist takes them as one}

test cap-net-empty {an empty bottom net name} {
    refusal {column::cap_array cap_net_empty {bits 2 bottom_nets {a {}}}}
} {net name for bottom net of bit 1 is empty}

test cap-shield-empty {an empty shield name} {
    refusal {column::cap_array cap_shield_empty {bits 2 shield {}}}
} {net name for shield is empty}

test cap-net-slash {a name that Magic will not label} {
    refusal {column::cap_array cap_net_slash {bits 2 shield vss/a}}
} {net name 'vss/a' for shield is not a plain name}

# Both unit sides refuse values that are not numbers, a negative value and
# one just past the kit's largest, and draw one at the largest.
set reason "the largest side that the kit's cap_mim_m3_1 generator draws"
foreach {parameter what} {w "unit width" l "unit length"} {
    foreach {case value message} [list \
            huge 1e9 "$what 1e9 um is over the kit maximum of 30.0 um, $reason" \
            infinite inf "$what 'inf' is not a number of um" \
            nan nan "$what 'nan' is not a number of um" \
            word one "$what 'one' is not a number of um" \
            empty {} "$what '' is not a number of um" \
            negative -1 "$what -1 um is under the kit minimum of 2.0 um" \
            past 30.01 "$what 30.01 um is over the kit maximum of 30.0 um, $reason"] {
        test cap-$parameter-$case "unit $parameter of '$value'" \
            [list refusal [list column::cap_array cap_${parameter}_$case [dict create bits 1 $parameter $value]]] $message
    }
    set request [list column::cap_array cap_${parameter}_largest [dict create bits 1 $parameter 30]]
    test cap-$parameter-largest "the largest unit $parameter draws" "dict get \[$request\] cell" cap_${parameter}_largest
}

test cap-kit-limits {the unit size limits are those of the kit's generator} {
    set kit [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set limits $column::mim_limits
    list [expr {[dict get $kit wmin] == [dict get $limits min] && [dict get $kit lmin] == [dict get $limits min]}] \
        [expr {[dict get $kit wmax] == [dict get $limits max] && [dict get $kit lmax] == [dict get $limits max]}]
} {1 1}

test cap-split-bits {a split top one bit past its limit} {
    refusal {column::cap_array cap_split_bits {bits 5 top split}}
} {a split top takes at most 4 bits, not 5}

test cap-split-draws {a four-bit split top labels a bus for each top net and runs lanes to it} {
    set drawn [column::cap_array cap_split_draws {bits 4 w 2 l 2 top split}]
    set reached {}
    foreach lane [dict get $drawn lanes] {
        lassign $lane net x1 y1 x2 y2
        lassign [dict get $drawn ports $net] bus_x1 bus_y1 bus_x2 bus_y2 layer
        if {$x1 != $bus_x1 || $y1 < $bus_y1 || $y2 > $bus_y2 || $layer ne "metal3"} {
            return "lane of $net at $y1 misses its bus"
        }
        lappend reached $net
    }
    list [lsort [dict keys [dict get $drawn ports]]] [lsort -unique $reached]
} {{bottom0 bottom1 bottom2 bottom3 shield top0 top1 top2 top3} {top0 top1 top2 top3}}

test cap-smallest {the smallest unit draws and labels every port once} {
    set drawn [column::cap_array cap_smallest {bits 2 w 2 l 2}]
    lsort [dict keys [dict get $drawn ports]]
} {bottom0 bottom1 shield top}

test cap-grid-4 {four bits fill three by five} {
    column::cap_grid 15
} {3 5}

test cap-grid-8 {eight bits fill fifteen by seventeen} {
    column::cap_grid 255
} {15 17}

test cap-grid-3 {three bits leave a pair of dummies in three by three} {
    column::cap_grid 7
} {3 3}

test cap-grid-7 {seven bits take the smaller of nine by fifteen and eleven by thirteen} {
    column::cap_grid 127
} {9 15}

test cap-grid-5 {five bits keep the grid at most about twice as tall as wide} {
    column::cap_grid 31
} {5 7}

# Each bit has 2^b units with their centroid on the centre, every place is
# used once, and dummies come in pairs about the centre.
proc place_summary {bits columns rows} {
    set places [column::cap_places $bits $columns $rows 5.3 3.84]
    set seen [dict create]
    set sums [dict create]
    foreach place $places {
        lassign $place column row bit
        if {[dict exists $seen [list $column $row]]} {
            return "place $column $row used twice"
        }
        dict set seen [list $column $row] $bit
        dict incr sums "$bit count"
        dict incr sums "$bit x" $column
        dict incr sums "$bit y" $row
    }
    if {[dict size $seen] != $columns * $rows} {
        return "[dict size $seen] places for [expr {$columns * $rows}]"
    }
    set result {}
    for {set bit -1} {$bit < $bits} {incr bit} {
        if {![dict exists $sums "$bit count"]} {
            continue
        }
        lappend result [list $bit [dict get $sums "$bit count"] [dict get $sums "$bit x"] [dict get $sums "$bit y"]]
    }
    return $result
}

test cap-places-4 {four bits in common centroid} {
    place_summary 4 3 5
} {{0 1 0 0} {1 2 0 0} {2 4 0 0} {3 8 0 0}}

test cap-places-3 {three bits with a pair of dummies} {
    place_summary 3 3 3
} {{-1 2 0 0} {0 1 0 0} {1 2 0 0} {2 4 0 0}}

test cap-places-8 {eight bits in common centroid} {
    place_summary 8 15 17
} {{0 1 0 0} {1 2 0 0} {2 4 0 0} {3 8 0 0} {4 16 0 0} {5 32 0 0} {6 64 0 0} {7 128 0 0}}

test cap-places-spread {the top bit is spread over every row and column, not banded} {
    set rows {}
    set columns {}
    foreach place [column::cap_places 8 15 17 5.3 3.84] {
        lassign $place column row bit
        if {$bit == 7} {
            lappend rows $row
            lappend columns $column
        }
    }
    list [llength [lsort -unique $rows]] [llength [lsort -unique $columns]]
} {17 15}

# A split placement in the same summary as place_summary, plus the places
# whose unit touches no lane of its bit.
proc split_summary {bits columns rows} {
    set split [column::split_places $bits $columns $rows]
    set lanes [dict get $split lanes]
    set sums [dict create]
    set stranded {}
    foreach place [dict get $split places] {
        lassign $place column row bit
        dict incr sums "$bit count"
        dict incr sums "$bit x" $column
        dict incr sums "$bit y" $row
        if {$bit < 0} {
            continue
        }
        set below [expr {[dict exists $lanes [expr {$row - 1}]] ? [dict get $lanes [expr {$row - 1}]] : -1}]
        set above [expr {[dict exists $lanes $row] ? [dict get $lanes $row] : -1}]
        if {$below != $bit && $above != $bit} {
            lappend stranded [list $column $row]
        }
    }
    set result {}
    for {set bit -1} {$bit < $bits} {incr bit} {
        if {[dict exists $sums "$bit count"]} {
            lappend result [list $bit [dict get $sums "$bit count"] [dict get $sums "$bit x"] [dict get $sums "$bit y"]]
        }
    }
    return [list $result $stranded]
}

test split-places-4 {four split bits in common centroid, each unit beside a lane of its bit} {
    split_summary 4 3 5
} {{{0 1 0 0} {1 2 0 0} {2 4 0 0} {3 8 0 0}} {}}

test split-places-3 {three split bits with a pair of dummies} {
    split_summary 3 3 3
} {{{-1 2 0 0} {0 1 0 0} {1 2 0 0} {2 4 0 0}} {}}

test split-places-4-layout {the four-bit placement and lanes, top row first} {
    set split [column::split_places 4 3 5]
    set rows {}
    for {set row 2} {$row >= -2} {incr row -1} {
        set line {}
        foreach place [dict get $split places] {
            if {[lindex $place 1] == $row} {
                lappend line [lindex $place 2]
            }
        }
        lappend rows $line
    }
    list $rows [dict get $split lanes] [dict get $split cost]
} {{{3 2 2} {3 3 3} {1 0 1} {3 3 3} {2 2 3}} {-3 2 -2 3 -1 0 0 1 1 3 2 2} 27}

test split-places-few {a grid with too few places} {
    refusal {column::split_places 3 1 3}
} {1 by 3 places are too few for 3 bits}

test split-places-one-row {a single row holds four bits, but a unit reaches only two lanes} {
    refusal {column::split_places 4 15 1}
} {no placement of 4 bits in 15 by 1 lets every unit touch a lane of its bit}

# In a column of three with bit 1 in the upper two places, a lane of bit 1
# between them passes one ring place on each side, and a lane above them
# passes the ring row as well.
test lane-cost-counts {a lane between units of its bit costs less than one beside the ring row} {
    set bit_at [dict create {0 1} 1 {0 0} 1 {0 -1} 0]
    list [column::lane_cost $bit_at {0 1} 0] [column::lane_cost $bit_at {1 1} 0]
} {2 3}

test lane-cost-stray {a lane with no unit of its bit beside it} {
    refusal {column::lane_cost [dict create {0 0} 0 {0 1} 1 {0 -1} 1] {1 0} 0}
} {lane of bit 0 above row 1 touches no unit of its bit}

test cheapest-orders {the cheaper candidate wins in either order, and a tie keeps the first} {
    list [lindex [column::cheapest {{6 2 a} {5 3 b}}] 2] [lindex [column::cheapest {{5 3 b} {6 2 a}}] 2] \
        [lindex [column::cheapest {{5 3 b} {5 2 c}}] 2] [lindex [column::cheapest {{5 2 c} {5 3 b}}] 2] \
        [lindex [column::cheapest {{5 2 d} {5 2 e}}] 2]
} {b b c c d}

test cheapest-empty {no candidate} {
    refusal {column::cheapest {}}
} {no candidate to choose from}

test mim-netlist-missing {a missing netlist} {
    refusal {column::read_mim_netlist build/tests/cap_array/no_such.spice}
} {netlist build/tests/cap_array/no_such.spice is missing}

test mim-netlist-garbled {a capacitor line without a width} {
    set path [netlist garbled [list [unit C0 top bottom0 "L=2"]]]
    refusal {column::read_mim_netlist $path}
} {capacitor XC0 in build/tests/cap_array/garbled.spice has no numeric w}

test mim-netlist-empty {a netlist without a capacitor} {
    set path [netlist empty {{R1 top bottom0 1k}}]
    refusal {column::read_mim_netlist $path}
} {netlist build/tests/cap_array/empty.spice holds no cap_mim_m3_1}

test mim-netlist-unequal {units of one vector with unequal sizes} {
    set path [netlist unequal [list [unit {C1[1]} top bottom1] [unit {C1[0]} top bottom1 "W=2 L=3"]]]
    refusal {column::read_mim_netlist $path}
} {instances of C1 in build/tests/cap_array/unequal.spice differ in l}

test mim-netlist-repeated {a capacitor name that is not a vector appears twice} {
    set path [netlist repeated [list [unit C0 top bottom0] [unit C0 top bottom0]]]
    refusal {column::read_mim_netlist $path}
} {capacitor C0 appears twice in build/tests/cap_array/repeated.spice}

test mim-bank-count {a bit with one unit too few} {
    set path [netlist short_bit [list [unit C0 top bottom0] [unit {C1[1]} top bottom1] [unit {C1[0]} top bottom1] \
        [unit {C2[2]} top bottom2] [unit {C2[1]} top bottom2] [unit {C2[0]} top bottom2]]]
    refusal {column::mim_bank [column::read_mim_netlist $path]}
} {C2 has 3 units, not 4}

test mim-bank-size {bits with units of different sizes, in both orders} {
    set first [netlist larger_first [list [unit C0 top bottom0 "W=3 L=2"] [unit {C1[1]} top bottom1] [unit {C1[0]} top bottom1]]]
    set second [netlist larger_second [list [unit C0 top bottom0] [unit {C1[1]} top bottom1 "W=3 L=2"] [unit {C1[0]} top bottom1 "W=3 L=2"]]]
    list [refusal {column::mim_bank [column::read_mim_netlist $first]}] \
        [refusal {column::mim_bank [column::read_mim_netlist $second]}]
} {{C1 has 2 um by 2 um units, not 3 um by 2 um} {C1 has 3 um by 2 um units, not 2 um by 2 um}}

test mim-bank-gap {a bank without its C1} {
    set path [netlist gap [list [unit C0 top bottom0] [unit {C2[1]} top bottom2] [unit {C2[0]} top bottom2]]]
    refusal {column::mim_bank [column::read_mim_netlist $path]}
} {capacitor bank has no C1 among C0 C2}

test mim-bank-reads {a bank of two bits} {
    set path [netlist two_bits [list [unit C0 top bottom0] [unit {C1[1]} top bottom1] [unit {C1[0]} top bottom1]]]
    column::mim_bank [column::read_mim_netlist $path]
} {bits 2 w 2 l 2 tops {top top} bottoms {bottom0 bottom1}}

# A one-bit array with a split top is its unit in a ring of eight dummies, at
# the pitch of 5.3 um by 3.84 um that 2 um units take. The kit draws each
# unit's bottom plate in metal 3 4.46 um wide and 3 um high, so the metal 3
# links between plates are 0.84 um long, four 3 um wide along the top and
# bottom rows and four 3.2 um wide down the sides. Two metal 2 tracks 0.2 um
# wide run 11.68 um from the foot of the lower bus to the middle of the top
# row, and each of the five via2 on them has a pad 0.28 um wide and 0.37 um
# high. Metal 3 also holds the two buses of 1.57 um by 0.6 um and the lane's
# bus of 0.5 um by 0.5 um. Metal 4 holds a bridge of 0.8 um by 1 um on each
# dummy, the lane of 9.14 um by 0.36 um, the unit's stub 2 um wide and 1.135 um
# long below the lane, and the shield of 1.57 um by 2.16 um over the buses.
# Magic keeps a via in place of the metals that it joins, so each metal leaves
# out its vias. Three of the via2 lie under the units' own metal 3, which is
# not in this cell.
set via2 [expr {0.28 * 0.28}]
set via3 [expr {0.32 * 0.32}]
test cap-painted-area {a one-bit split array paints its tracks, links, buses, lane and vias} {
    column::cap_array cap_painted {bits 1 w 2 l 2 top split}
    painted_areas cap_painted
} [area_list [dict create \
    metal2 [expr {2 * 0.2 * 11.68 + 5 * 2 * 0.04 * 0.37 - 5 * $via2}] via2 [expr {5 * $via2}] \
    metal3 [expr {4 * 0.84 * 3 + 4 * 3.2 * 0.84 + 2 * 1.57 * 0.6 + 0.5 * 0.5 - 2 * $via2 - 2 * $via3}] \
    via3 [expr {2 * $via3}] metal4 [expr {8 * 0.8 * 1 + 9.14 * 0.36 + 2 * 1.135 + 1.57 * 2.16 - 2 * $via3}]]]

finish cap_array_tests
quit -noprompt
