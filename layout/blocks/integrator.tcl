namespace eval integrator {
    variable netlist build/xschem/integrator.spice
    variable driver_netlist build/xschem/injection_driver.spice
    variable gap 2.0
    # The sum route is metal 3 between two vref guard tracks, under a vref
    # metal 4 strip that covers all three, this far either side of the route.
    variable guard 1.0
    variable guard_width 0.4
    # The supplies and the output run up the east edge as metal 3 trunks, the
    # output between the two supplies.
    variable bus_pitch 2.0
    variable bus_width 0.8
    variable port_length 2.0
}

# A block's script runs at the top level, where it leaves its variables, and
# its result is returned.
proc integrator::source_block {path} {
    return [uplevel #0 [list source $path]]
}

# Port labels of a cell as net -> {x1 y1 x2 y2} in um.
proc integrator::label_boxes {cell} {
    load $cell
    select top cell
    set saved [units]
    units microns
    set boxes [dict create]
    set last [port last]
    for {set index 1} {$index <= $last} {incr index} {
        set net [port $index name]
        findlabel $net
        dict set boxes $net [box values]
    }
    units {*}$saved
    select clear
    return $boxes
}

proc integrator::extent {cell} {
    load $cell
    select top cell
    set saved [units]
    units microns
    set box [select bbox]
    units {*}$saved
    select clear
    return $box
}

# Bounding boxes of the cells that a cell places, by instance.
proc integrator::instance_boxes {cell} {
    load $cell
    select top cell
    set uses [instance list children]
    set saved [units]
    units microns
    set boxes [dict create]
    foreach use $uses {
        select clear
        select cell $use
        dict set boxes $use [select bbox]
    }
    units {*}$saved
    select clear
    return $boxes
}

proc integrator::subckt_ports {path cell} {
    set handle [open $path r]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$path has no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# The place nearest x that keeps the given distance from every track.
proc integrator::clear_of {x tracks distance} {
    for {set step 0} {$step < 400} {incr step} {
        foreach candidate [list [expr {$x + $step * 0.05}] [expr {$x - $step * 0.05}]] {
            set clear 1
            foreach track $tracks {
                if {abs($candidate - $track) < $distance} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return [column::snap $candidate]
            }
        }
    }
    error "no place within 20 um of $x keeps $distance um from the tracks"
}

proc integrator::middle {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc integrator::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# A box of a cell placed turned a quarter clockwise with its origin at x y.
proc integrator::turn {box x y} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x + $y1}] [expr {$y - $x2}] [expr {$x + $y2}] [expr {$y - $x1}]]
}

proc integrator::via2 {x y} {
    column::rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    column::via2 $x $y
    column::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# The injection driver: its four devices in three rows inside a p-tap ring.
# A row of its 2 um fingers takes at most two source and drain tracks, and
# the select device shares one net with the two devices on vinj and the other
# with the step device, so each row holds one pair of nets. The straps stand
# on the west side only, which keeps the driver narrow enough for eight of
# them to stand in one row.
proc integrator::driver {name path} {
    set devices [column::read_netlist $path]
    foreach device {MSELECT MSTEP MREST MUNUSED} {
        if {![dict exists $devices $device]} {
            error "$path has no device $device"
        }
    }
    set body [lindex [dict get $devices MSTEP nets] 3]
    foreach device {MSELECT MSTEP MREST MUNUSED} {
        if {[lindex [dict get $devices $device nets] 3] ne $body} {
            error "device $device in $path has its body off $body"
        }
    }
    set rows {}
    foreach group {{MREST MUNUSED} MSELECT MSTEP} {
        set first [dict get $devices [lindex $group 0]]
        set islands {}
        foreach device $group {
            set entry [dict get $devices $device]
            if {[column::finger_width $entry] != [column::finger_width $first] || [dict get $entry l] != [dict get $first l]} {
                error "devices $group in $path differ in size"
            }
            lassign [dict get $entry nets] drain gate source
            for {set finger 0} {$finger < [dict get $entry fingers]} {incr finger} {
                lappend islands [dict create gate $gate source $source drain $drain mirror [expr {[llength $islands] % 2}]]
            }
        }
        lappend rows [dict create type n w [column::finger_width $first] l [dict get $first l] nf 1 islands $islands]
    }

    # straps
    column::new_cell ${name}_core
    set drawn [column::draw_rows $rows $body]
    set inner [expr {[dict get $drawn x_extent] + 1.0}]
    set pitch [expr {$column::strap_width + $column::strap_space}]
    set ports [dict create]
    set tracks [dict get $drawn tracks]
    set index 0
    dict for {net places} $tracks {
        if {$net eq $body} {
            continue
        }
        set x [expr {-($inner + $column::strap_width / 2.0 + $index * $pitch)}]
        set ys {}
        foreach place $places {
            lassign $place y left right
            lappend ys $y
            column::rect metal2 [expr {$x - $column::strap_width / 2.0}] [expr {$y - $column::track_width / 2.0}] \
                $right [expr {$y + $column::track_width / 2.0}]
            column::via2 $x $y
        }
        lassign [column::strap_span $ys] low high
        set strap [list [expr {$x - $column::strap_width / 2.0}] $low [expr {$x + $column::strap_width / 2.0}] $high]
        column::rect metal3 {*}$strap
        dict set ports $net $strap
        incr index
    }

    # ring, with the body tracks tied to both of its sides
    set width 0.6
    set x1 [expr {-($inner + $index * $pitch - $column::strap_space) - 1.0}]
    set x2 [expr {[dict get $drawn x_extent] + 1.0}]
    set y1 [expr {[dict get $drawn y_bottom] - 1.0}]
    set y2 [expr {[dict get $drawn y_top] + 1.0}]
    column::ptap_ring ${name}_ring $x1 $y1 $x2 $y2 $width
    column::new_cell $name
    column::place ${name}_core 0 0
    column::place ${name}_ring 0 0
    set left [expr {$x1 - $width / 2.0}]
    set right [expr {$x2 + $width / 2.0}]
    foreach place [dict get $tracks $body] {
        set y [lindex $place 0]
        column::rect metal2 [expr {$left - 0.2}] [expr {$y - $column::track_width / 2.0}] \
            [expr {$right + 0.2}] [expr {$y + $column::track_width / 2.0}]
        foreach x [list $left $right] {
            column::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
    }
    set corner [list $left [expr {$y1 - $width / 2.0}]]
    column::via_stack {*}$corner
    dict set ports $body [list [expr {$x1 - $width}] $y1 $x1 $y2]
    set index 1
    foreach net [subckt_ports $path $name] {
        if {![dict exists $ports $net]} {
            error "the driver has no strap for its port $net"
        }
        column::label_port $net $index [expr {$net eq $body ? "metal1" : "metal3"}] {*}[dict get $ports $net]
        incr index
    }
    return [dict create cell $name box [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]] \
        ports $ports tracks $tracks corner $corner body $body]
}

# Nets of each instance of a subcircuit, as instance -> port -> net.
proc integrator::instances {path cell} {
    set handle [open $path r]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    set inside 0
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 1] eq [list .subckt $cell]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            break
        }
        if {![regexp -nocase {^x} [lindex $words 0]]} {
            continue
        }
        set kind [lindex $words end]
        set ports [subckt_ports build/xschem/$kind.spice $kind]
        set nets [lrange $words 1 end-1]
        if {[llength $ports] != [llength $nets]} {
            error "instance [lindex $words 0] has [llength $nets] nets for the [llength $ports] ports of $kind"
        }
        set map [dict create]
        foreach port $ports net $nets {
            dict set map $port $net
        }
        dict set found [lindex $words 0] [dict create kind $kind nets $map]
    }
    return $found
}

# The instance of a subcircuit, which the integrator places once.
proc integrator::only {instances kind} {
    set found {}
    dict for {name entry} $instances {
        if {[dict get $entry kind] eq $kind} {
            lappend found [dict get $entry nets]
        }
    }
    if {[llength $found] != 1} {
        error "the integrator places [llength $found] instances of $kind, where its layout draws one"
    }
    return [lindex $found 0]
}

# The port of a placed cell that a net of the integrator joins.
proc integrator::port_on {nets net} {
    dict for {port joined} $nets {
        if {$joined eq $net} {
            return $port
        }
    }
    error "no port joins net $net"
}

proc integrator::assemble {feedback hold bank driver} {
    variable netlist
    variable gap
    variable guard
    variable guard_width
    variable bus_pitch
    variable bus_width
    variable port_length
    set instances [instances $netlist integrator]
    set ota_nets [only $instances ota]
    set feedback_nets [only $instances feedback_bank]
    set hold_nets [only $instances hold_switch]
    set bank_nets [only $instances injection_bank]
    set ota_ports [label_boxes ota]
    set ota_box [extent ota]
    set ota_blocks [instance_boxes ota]
    set feedback_ports [label_boxes feedback_bank]
    set feedback_box [extent feedback_bank]
    set hold_box [extent hold_switch]
    set labels [dict create]

    # Stack from the bottom: the feedback bank, the reset switch turned on its
    # side, the injection bank and the OTA. The bank's sum trunk, the top bus
    # of the injection bank and the OTA's inm trunk stand on one line.
    column::new_cell integrator
    column::place feedback_bank 0 0
    lassign $feedback_box feedback_x1 feedback_y1 feedback_x2 feedback_top
    set sum_box [dict get $feedback_ports [port_on $feedback_nets sum]]
    set spine [lindex [middle $sum_box] 0]
    lassign $hold_box hold_x1 hold_y1 hold_x2 hold_y2
    set turn_x [column::snap [expr {$spine + 3.0 - $hold_y1}]]
    # Its n-well keeps the 2 um of HV well spacing (nwell.8) from the top
    # switch of the feedback bank's column.
    set turn_y [column::snap [expr {$feedback_top + 2.5 + $hold_x2}]]
    box values ${turn_x}um ${turn_y}um ${turn_x}um ${turn_y}um
    getcell hold_switch 90 child 0 0 parent ${turn_x}um ${turn_y}um
    lassign [turn $hold_box $turn_x $turn_y] switch_x1 switch_y1 switch_x2 switch_y2
    set bank_top_port [port_on $bank_nets sum]
    set bank_x [column::snap [expr {$spine - [lindex [middle [lrange [dict get $bank ports $bank_top_port] 0 3]] 0]}]]
    set bank_y [column::snap [expr {$switch_y2 + 0.5}]]
    column::place injection_bank $bank_x $bank_y
    set bank_top [expr {$bank_y + [dict get $bank height]}]
    set inm_port [port_on $ota_nets sum]
    set ota_x [column::snap [expr {$spine - [lindex [middle [dict get $ota_ports $inm_port]] 0]}]]
    set ota_y [column::snap [expr {$bank_top + $gap - [lindex $ota_box 1]}]]
    column::place ota $ota_x $ota_y

    # Summing node: metal 3 from the top of the feedback bank's sum trunk to
    # the foot of the injection bank's top bus, and from the head of that bus
    # to the OTA's inm trunk.
    lassign [shift [lrange [dict get $bank ports $bank_top_port] 0 3] $bank_x $bank_y] bus_x1 bus_y1 bus_x2 bus_y2
    set inm [shift [dict get $ota_ports $inm_port] $ota_x $ota_y]
    set inp [shift [dict get $ota_ports [port_on $ota_nets vref]] $ota_x $ota_y]
    set inm_middle [lindex [middle $inm] 1]
    lassign [middle $inp] inp_x inp_middle
    set foot [expr {$bus_y1 + 0.25}]
    set head [expr {$bus_y2 - 0.25}]
    column::rect metal3 [expr {$spine - 0.2}] [lindex $sum_box 1] [expr {$spine + 0.2}] [expr {$foot + 0.25}]
    column::via3 $spine $foot
    column::via3 $spine $head
    column::rect metal3 [expr {$spine - 0.2}] [expr {$head - 0.25}] [expr {$spine + 0.2}] [expr {[lindex $inm 1] + 0.5}]
    dict set labels sum [list [expr {$spine - 0.2}] [expr {$feedback_top + 0.2}] [expr {$spine + 0.2}] \
        [expr {$feedback_top + 0.2 + $port_length}] metal3]

    # The sum stub to the reset switch, whose straps lie east to west after the turn.
    set switch [dict create]
    dict for {port box} [dict get $hold ports] {
        dict set switch [dict get $hold_nets $port] [turn [lrange $box 0 3] $turn_x $turn_y]
    }
    lassign [dict get $switch sum] stub_x1 stub_y1 stub_x2 stub_y2
    column::rect metal3 [expr {$spine - 0.2}] $stub_y1 [expr {$stub_x1 + 0.4}] $stub_y2

    # The vref strip over the sum route steps west round the injection bank's
    # top bus, beside which it runs, and meets the OTA's inp stub at the top.
    set low [expr {[lindex $sum_box 3] + 0.5}]
    set west [expr {$spine - $guard - 1.6}]
    column::rect metal4 [expr {$spine - $guard}] $low [expr {$spine + $guard}] [expr {$bus_y1 - 0.3}]
    column::rect metal4 $west [expr {$bus_y1 - 1.3}] [expr {$spine + $guard}] [expr {$bus_y1 - 0.3}]
    column::rect metal4 $west [expr {$bus_y1 - 1.3}] [expr {$west + 1.0}] [expr {$bus_y2 + 1.3}]
    column::rect metal4 $west [expr {$bus_y2 + 0.3}] [expr {$spine + $guard}] [expr {$bus_y2 + 1.3}]
    set high [expr {$inm_middle - 0.5}]
    column::rect metal4 [expr {$spine - $guard}] [expr {$bus_y2 + 0.3}] [expr {$spine + $guard}] $high
    column::rect metal4 [expr {min($spine, $inp_x) - 0.2}] [expr {$inp_middle - 0.2}] [expr {max($spine, $inp_x) + 0.2}] $high
    column::rect metal4 [expr {$spine + $guard}] [expr {$stub_y1 - 0.4}] $stub_x1 [expr {$stub_y2 + 0.4}]

    # vref guard tracks beside the sum route, clear of the bank's capacitors
    # below its shield bus and above its top edge
    set shield_bus [shift [lrange [dict get $bank ports [port_on $bank_nets vss]] 0 3] $bank_x $bank_y]
    set guard_low [expr {[lindex $sum_box 3] + 0.6}]
    set guard_high [lindex $shield_bus 3]
    set guards {}
    lappend guards [list -1 $guard_low $guard_high] \
        [list 1 $guard_low [expr {$stub_y1 - 0.3}]] [list 1 [expr {$stub_y2 + 0.3}] $guard_high] \
        [list -1 [expr {$bank_top + 1.0}] [lindex $inm 1]] [list 1 [expr {$bank_top + 1.0}] [expr {[lindex $inp 1] - 0.5}]]
    foreach run $guards {
        lassign $run side y1 y2
        set x [expr {$spine + $side * ($guard - $guard_width / 2.0)}]
        column::rect metal3 [expr {$x - $guard_width / 2.0}] $y1 [expr {$x + $guard_width / 2.0}] $y2
        set count [expr {max(1, int(($y2 - $y1 - 1.0) / 8.0))}]
        for {set k 0} {$k <= $count} {incr k} {
            column::via3 $x [expr {$y1 + 0.5 + $k * ($y2 - $y1 - 1.0) / $count}]
        }
    }

    # Drivers stand in a row above the feedback bank's capacitor array, east
    # of the top plate buses that reach up beside it, each with a metal 2
    # riser on its east side up to its bottom plate bus. Under the injection
    # bank a riser steps aside into the nearest gap between the bank's bottom
    # plate tracks.
    set pocket_bottom [expr {[dict get $feedback array_y] + [dict get $feedback array height] + 1.0}]
    set pocket_left -1e9
    foreach net [dict get $feedback bank tops] {
        lassign [dict get $feedback array ports $net] top_x1 top_y1 top_x2 top_y2
        set reach [expr {[dict get $feedback array_y] + $top_y2}]
        if {[dict exists $feedback plate_taps $net]} {
            set reach [expr {max($reach, [tcl::mathfunc::max {*}[dict get $feedback plate_taps $net]] + 0.25)}]
        }
        if {$reach > $pocket_bottom - 1.0} {
            set pocket_left [expr {max($pocket_left, [dict get $feedback array_x] + $top_x2)}]
        }
    }
    set pocket_left [expr {max($pocket_left, $spine) + 1.5}]
    lassign [dict get $driver box] driver_x1 driver_y1 driver_x2 driver_y2
    set driver_y [column::snap [expr {$pocket_bottom - $driver_y1}]]
    set tracks {}
    foreach track [dict get $bank bottom_tracks] {
        lappend tracks [expr {$bank_x + $track}]
    }
    set x [column::snap [expr {max($pocket_left, $switch_x2 + 0.8 - ($driver_x2 - $driver_x1) - 0.45) - $driver_x1}]]
    set step [expr {$bank_y - 0.6}]
    set drivers {}
    foreach name [lsort -dictionary [dict keys $instances]] {
        if {[dict get $instances $name kind] ne "injection_driver"} {
            continue
        }
        set nets [dict get $instances $name nets]
        column::place injection_driver $x $driver_y
        set riser [expr {$x + $driver_x2 + 0.45}]
        set bus [shift [lrange [dict get $bank ports [port_on $bank_nets [dict get $nets bottom]]] 0 3] $bank_x $bank_y]
        lassign $bus bottom_x1 bottom_y1 bottom_x2 bottom_y2
        set bus_middle [expr {($bottom_y1 + $bottom_y2) / 2.0}]
        lassign [lindex [lsort -real -index 0 [dict get $driver tracks bottom]] end] jog_y jog_left jog_right
        set jog_y [expr {$driver_y + $jog_y}]
        set landing [clear_of $riser $tracks 0.8]
        column::rect metal2 [expr {$x + $jog_right - 0.1}] [expr {$jog_y - 0.2}] [expr {$riser + 0.2}] [expr {$jog_y + 0.2}]
        column::rect metal2 [expr {$riser - 0.2}] [expr {$jog_y - 0.2}] [expr {$riser + 0.2}] [expr {$step + 0.2}]
        column::rect metal2 [expr {min($riser, $landing) - 0.2}] [expr {$step - 0.2}] [expr {max($riser, $landing) + 0.2}] [expr {$step + 0.2}]
        column::rect metal2 [expr {$landing - 0.2}] [expr {$step - 0.2}] [expr {$landing + 0.2}] [expr {$bus_middle + 0.3}]
        via2 $landing $bus_middle
        if {$landing + 0.3 > $bottom_x2} {
            column::rect metal3 [expr {$bottom_x2 - 0.1}] $bottom_y1 [expr {$landing + 0.3}] $bottom_y2
        }
        foreach port {select select_b} {
            set strap [shift [dict get $driver ports $port] $x $driver_y]
            column::rect metal3 {*}$strap
            dict set labels [dict get $nets $port] [list {*}$strap metal3]
        }
        lappend drivers [list $x $nets]
        set x [column::snap [expr {$x + $driver_x2 - $driver_x1 + 0.85}]]
    }
    set drivers_end [expr {[lindex $drivers end 0] + $driver_x2 + 0.65}]

    # east edge: port ends, then the hops of the output and vdd onto metal 4,
    # then the vss, output and vdd trunks
    set east [expr {max($feedback_x2, $drivers_end) + 1.0}]
    set hop [expr {$east + 0.8}]
    set trunk_x [dict create vss [expr {$hop + 1.2}]]
    dict set trunk_x out [expr {[dict get $trunk_x vss] + $bus_pitch}]
    dict set trunk_x vdd [expr {[dict get $trunk_x out] + $bus_pitch}]
    set taps [dict create]

    # shared driver nets on metal 4 across the row, vss along the rings' feet
    lassign [lindex $drivers 0] first nets
    foreach port {inject inject_b vinj} {
        lassign [dict get $driver ports $port] strap_x1 strap_y1 strap_x2 strap_y2
        set y [expr {$driver_y + ($strap_y1 + $strap_y2) / 2.0}]
        set strap_x [expr {($strap_x1 + $strap_x2) / 2.0}]
        column::rect metal4 [expr {$first + $strap_x - 0.2}] [expr {$y - 0.2}] $east [expr {$y + 0.2}]
        foreach placed $drivers {
            column::via3 [expr {[lindex $placed 0] + $strap_x}] $y
        }
        dict set labels [dict get $nets $port] [list [expr {$east - $port_length}] [expr {$y - 0.2}] $east [expr {$y + 0.2}] metal4]
    }
    lassign [dict get $driver corner] corner_x corner_y
    set y [expr {$driver_y + $corner_y}]
    column::rect metal4 [expr {$first + $corner_x - 0.2}] [expr {$y - 0.2}] [expr {[dict get $trunk_x vss] + 0.2}] [expr {$y + 0.2}]
    column::via3 [dict get $trunk_x vss] $y
    dict lappend taps vss $y

    # reset switch: the output and the gates run east from its straps, and its
    # rings rise to metal 4, vss into the injection bank's shield
    set output [dict get $hold_nets in]
    foreach net [list [dict get $hold_nets on] [dict get $hold_nets off] $output] {
        lassign [dict get $switch $net] strap_x1 strap_y1 strap_x2 strap_y2
        set end [expr {$net eq $output ? $hop + 0.25 : $east}]
        column::rect metal3 [expr {$strap_x2 - 0.4}] $strap_y1 $end $strap_y2
        if {$net ne $output} {
            dict set labels $net [list [expr {$east - $port_length}] $strap_y1 $east $strap_y2 metal3]
        }
    }
    set y [lindex [middle [dict get $switch $output]] 1]
    column::via3 $hop $y
    column::rect metal4 [expr {$hop - 0.2}] [expr {$y - 0.2}] [expr {[dict get $trunk_x out] + 0.2}] [expr {$y + 0.2}]
    column::via3 [dict get $trunk_x out] $y
    dict lappend taps out $y
    lassign [middle [dict get $switch vss]] ring_x ring_y
    column::via_stack $ring_x $ring_y
    column::rect metal4 [expr {$ring_x - 0.2}] $ring_y [expr {$ring_x + 0.2}] [expr {$bank_y + 1.0}]
    lassign [middle [dict get $switch vdd]] ring_x ring_y
    column::via_stack $ring_x $ring_y
    column::rect metal4 [expr {$ring_x - 0.2}] [expr {$ring_y - 0.2}] [expr {[dict get $trunk_x vdd] + 0.2}] [expr {$ring_y + 0.2}]
    column::via3 [dict get $trunk_x vdd] $ring_y
    dict lappend taps vdd $ring_y

    # The injection bank's shield reaches the vss trunk on metal 4 over the
    # bottom plate buses' east ends.
    set shield_y1 $bank_y
    set shield_y2 [lindex $shield_bus 3]
    column::rect metal4 [expr {[lindex $shield_bus 2] - 0.5}] $shield_y1 [expr {[dict get $trunk_x vss] + 0.2}] $shield_y2
    foreach y [list [expr {$shield_y1 + 0.5}] [expr {$shield_y2 - 0.5}]] {
        column::via3 [dict get $trunk_x vss] $y
        dict lappend taps vss $y
    }

    # feedback bank: its south trunks run east, the supplies and the output
    # on to their trunks, the others to port ends
    dict for {port y} [dict get $feedback trunk_y] {
        set net [dict get $feedback_nets $port]
        set start [expr {[dict get $feedback row_right] - 0.5}]
        if {$net eq "vss"} {
            column::rect metal3 $start [expr {$y - 0.2}] [expr {[dict get $trunk_x vss] + 0.2}] [expr {$y + 0.2}]
        } elseif {$net in {out vdd}} {
            column::rect metal3 $start [expr {$y - 0.2}] [expr {$hop + 0.25}] [expr {$y + 0.2}]
            column::via3 $hop $y
            column::rect metal4 [expr {$hop - 0.2}] [expr {$y - 0.2}] [expr {[dict get $trunk_x $net] + 0.2}] [expr {$y + 0.2}]
            column::via3 [dict get $trunk_x $net] $y
        } else {
            column::rect metal3 $start [expr {$y - 0.2}] $east [expr {$y + 0.2}]
            dict set labels $net [list [expr {$east - $port_length}] [expr {$y - 0.2}] $east [expr {$y + 0.2}] metal3]
            continue
        }
        dict lappend taps $net $y
    }

    # OTA: vdd, the output and vss leave their trunks east through the lowest
    # gap between its blocks that all three trunks pass
    set trunks [dict create]
    foreach net {vdd out vss} {
        dict set trunks $net [shift [dict get $ota_ports [port_on $ota_nets $net]] $ota_x $ota_y]
    }
    set reach_low -1e9
    set reach_high 1e9
    dict for {net box} $trunks {
        set reach_low [expr {max($reach_low, [lindex $box 1] + 0.5)}]
        set reach_high [expr {min($reach_high, [lindex $box 3] - 0.5)}]
    }
    set spans [lsort -real -index 0 [lmap {use box} $ota_blocks {list [expr {[lindex $box 1] + $ota_y}] [expr {[lindex $box 3] + $ota_y}]}]]
    set exit ""
    foreach below [lrange $spans 0 end-1] above [lrange $spans 1 end] {
        set bottom [lindex $below 1]
        set top [lindex $above 0]
        if {$top - $bottom >= 2.8 && $bottom >= $reach_low && $top <= $reach_high} {
            set exit [expr {($bottom + $top) / 2.0}]
            break
        }
    }
    if {$exit eq ""} {
        error "no gap between the OTA's blocks lies where its vdd, output and vss trunks all reach"
    }
    foreach net {vdd out vss} offset {-0.7 0.0 0.7} {
        set y [expr {$exit + $offset}]
        set from [lindex [middle [dict get $trunks $net]] 0]
        column::via3 $from $y
        column::rect metal4 [expr {$from - 0.2}] [expr {$y - 0.2}] [expr {[dict get $trunk_x $net] + 0.2}] [expr {$y + 0.2}]
        column::via3 [dict get $trunk_x $net] $y
        dict lappend taps $net $y
    }
    dict for {net ys} $taps {
        set x [dict get $trunk_x $net]
        set box [list [expr {$x - $bus_width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] \
            [expr {$x + $bus_width / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]]
        column::rect metal3 {*}$box
        dict set labels $net [list {*}$box metal3]
    }

    # ibias runs west from the OTA's trunk to the west edge.
    set ibias [shift [dict get $ota_ports [port_on $ota_nets ibias]] $ota_x $ota_y]
    lassign [middle $ibias] ibias_x ibias_y
    column::rect metal3 $feedback_x1 [expr {$ibias_y - 0.2}] $ibias_x [expr {$ibias_y + 0.2}]
    dict set labels ibias [list $feedback_x1 [expr {$ibias_y - 0.2}] [expr {$feedback_x1 + $port_length}] [expr {$ibias_y + 0.2}] metal3]

    set index 1
    foreach net [subckt_ports $netlist integrator] {
        if {![dict exists $labels $net]} {
            error "the layout has no place for port $net"
        }
        lassign [dict get $labels $net] x1 y1 x2 y2 layer
        column::label_port $net $index $layer $x1 $y1 $x2 $y2
        incr index
    }
}

# blocks
integrator::source_block layout/blocks/ota.tcl
integrator::source_block layout/reference/feedback_bank.tcl
# The feedback bank's script leaves its south trunks, the east end of its
# switch row, its capacitor array and the taps on its top plate buses in
# its top-level variables.
set integrator_feedback [dict create trunk_y $trunk_y row_right $row_right array $array \
    array_x $array_x array_y $array_y plate_taps $plate_taps bank $bank]
set integrator_hold [integrator::source_block layout/reference/hold_switch.tcl]
set integrator_bank [integrator::source_block layout/reference/injection_bank.tcl]
set integrator_driver [integrator::driver injection_driver $integrator::driver_netlist]
integrator::assemble $integrator_feedback $integrator_hold $integrator_bank $integrator_driver
