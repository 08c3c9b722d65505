# Instances of a kit model in a netlist, continuation lines joined, as a list
# of the instance name and a dict of its model, the nets before the model and
# its parameters in lower case, with m defaulting to 1.
proc column::netlist_instances {path model} {
    if {![file exists $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set line [string trim $line]
        if {![regexp -nocase {^x} $line] || ![regexp $model $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set model_index [lsearch -regexp $words {^sky130_fd_pr__}]
        set entry [dict create model [lindex $words $model_index] nets [lrange $words 1 [expr {$model_index - 1}]] m 1]
        foreach word [lrange $words [expr {$model_index + 1}] end] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                dict set entry [string tolower $key] $value
            }
        }
        lappend found [lindex $words 0] $entry
    }
    return $found
}

# The members of a vector such as MA[31:0] join one entry, whose count key
# adds up. A name that repeats without an index, or members that differ in
# one of the keys, are refused.
proc column::add_instance {devices word entry path what count keys} {
    set instance [string range $word 1 end]
    set name [regsub {\[\d+\]$} $instance ""]
    if {[dict exists $devices $name]} {
        if {$name eq $instance} {
            error "$what $name appears twice in $path"
        }
        set known [dict get $devices $name]
        foreach key $keys {
            if {[dict get $known $key] ne [dict get $entry $key]} {
                error "instances of $name in $path differ in $key"
            }
        }
        dict set entry $count [expr {[dict get $known $count] + [dict get $entry $count]}]
    }
    dict set devices $name $entry
    return $devices
}

# Device sizes come from the xschem netlist: instance -> dict of nets, type,
# w, l, nf, m and fingers. W is the width of one device of nf fingers. The
# schematics draw a vector of one-finger instances, such as MA[31:0], so that
# each finger gets its own mismatch and corner shift as in the layout, and the
# fingers of a vector add up here.
proc column::read_netlist {path} {
    set devices [dict create]
    foreach {word entry} [netlist_instances $path {sky130_fd_pr__[np]fet_g5v0d10v5}] {
        regexp {sky130_fd_pr__(n|p)fet} [dict get $entry model] -> type
        dict set entry type $type
        foreach key {w l nf m} {
            if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
                error "device $word in $path has no numeric $key"
            }
        }
        foreach key {nf m} {
            if {![string is integer -strict [dict get $entry $key]] || [dict get $entry $key] < 1} {
                error "device $word in $path has $key=[dict get $entry $key], not a positive integer"
            }
        }
        dict set entry fingers [expr {[dict get $entry nf] * [dict get $entry m]}]
        set devices [add_instance $devices $word $entry $path device fingers {type nets w l nf}]
    }
    if {[dict size $devices] == 0} {
        error "netlist $path holds no 5 V device"
    }
    return $devices
}

proc column::finger_width {device} {
    return [expr {double([dict get $device w]) / [dict get $device nf]}]
}


proc column::unit_count {device unit_fingers} {
    set nf [dict get $device fingers]
    if {$nf % $unit_fingers != 0} {
        error "finger count $nf is not a whole number of $unit_fingers-finger units"
    }
    return [expr {$nf / $unit_fingers}]
}


# The mirror draws its devices at one finger width and length, and its
# cascodes at another, each cascode with as many units as the device below
# it. A mirror without cascodes passes an empty list.
proc column::check_mirror_devices {devices mirrors cascodes} {
    foreach group [list $mirrors $cascodes] {
        set first [lindex $group 0]
        foreach name $group {
            foreach key {w l} {
                set value [expr {$key eq "w" ? [finger_width [dict get $devices $name]] : [dict get $devices $name l]}]
                set wanted [expr {$key eq "w" ? [finger_width [dict get $devices $first]] : [dict get $devices $first l]}]
                if {abs($value - $wanted) > 1e-9} {
                    error "device $name has [expr {$key eq "w" ? "fingers of" : "length"}] $value um, not $wanted um as $first"
                }
            }
        }
    }
    foreach mirror $mirrors cascode $cascodes {
        if {$cascode ne "" && [dict get $devices $mirror fingers] != [dict get $devices $cascode fingers]} {
            error "cascode $cascode has a different finger count from $mirror"
        }
    }
}
