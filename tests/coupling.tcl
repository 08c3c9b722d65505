source tests/setup.tcl

# Each cell with its matched pairs and the third nets left out. Each inner net
# of load_mirror lies beside its own cascode's drain, in or out, inside the
# device.
namespace eval coupling {
    variable tolerance 0.5
    variable cells {
        input_pair {{gate_a gate_b} {drain_a drain_b}} {}
        fold_mirror {{out_a out_b} {mid_a mid_b}} {}
        load_mirror {{mid_ref mid_out}} {in out}
    }
}

proc coupling::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^(.*?)(meg|[tgkmunpf])?$} $text -> number suffix] || ![string is double -strict $number]} {
        error "'$text' is not a number"
    }
    if {$suffix eq ""} {
        return $number
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Wiring capacitance in fF between each two nets of an extracted netlist, keyed
# by the two names in sorted order. Devices, resistors and the subcircuit lines
# are read past, and any other line fails.
proc coupling::read_netlist {path} {
    if {![file exists $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set couplings [dict create]
    set number 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        switch -regexp -- [string tolower [lindex $words 0]] {
            {^\.subckt$} - {^\.ends$} - {^x} {
                continue
            }
            {^[cr]} {
                if {[llength $words] != 4 || [catch {value [lindex $words 3]} farads]} {
                    error "unreadable element on line $number of $path: $line"
                }
                if {[string match {[cC]*} [lindex $words 0]]} {
                    set key [lsort [lrange $words 1 2]]
                    dict set couplings $key [expr {$farads * 1e15 + \
                        ([dict exists $couplings $key] ? [dict get $couplings $key] : 0.0)}]
                }
            }
            default {
                error "unparsed line $number of $path: $line"
            }
        }
    }
    if {[dict size $couplings] == 0} {
        error "netlist $path holds no capacitance"
    }
    return $couplings
}

proc coupling::between {couplings a b} {
    set key [lsort [list $a $b]]
    if {[dict exists $couplings $key]} {
        return [dict get $couplings $key]
    }
    return 0.0
}

# Each net of a pair against its partner, to every third net but those set
# apart. A third net of another pair is taken as its partner on the partner's
# side, so that a to d meets b to e. Returns {a third b other ca cb} for each
# comparison, largest difference first.
proc coupling::compare {couplings pairs {apart {}}} {
    set nets {}
    foreach key [dict keys $couplings] {
        lappend nets {*}$key
    }
    set nets [lsort -unique $nets]
    set partner [dict create]
    foreach pair $pairs {
        if {[llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]} {
            error "'$pair' is not a pair of two nets"
        }
        foreach net $pair {
            if {$net ni $nets} {
                error "net $net has no capacitance in the netlist"
            }
        }
        lassign $pair a b
        dict set partner $a $b
        dict set partner $b $a
    }
    foreach net $apart {
        if {$net ni $nets} {
            error "net $net has no capacitance in the netlist"
        }
    }
    set seen {}
    set rows {}
    foreach pair $pairs {
        lassign $pair a b
        foreach third $nets {
            if {$third in $pair || $third in $apart} {
                continue
            }
            set other [expr {[dict exists $partner $third] ? [dict get $partner $third] : $third}]
            set key [lsort [list [lsort [list $a $third]] [lsort [list $b $other]]]]
            if {$key in $seen} {
                continue
            }
            lappend seen $key
            lappend rows [list $a $third $b $other [between $couplings $a $third] [between $couplings $b $other]]
        }
    }
    return [lsort -decreasing -command coupling::by_difference $rows]
}

proc coupling::by_difference {left right} {
    set left_difference [expr {abs([lindex $left 4] - [lindex $left 5])}]
    set right_difference [expr {abs([lindex $right 4] - [lindex $right 5])}]
    return [expr {$left_difference < $right_difference ? -1 : $left_difference > $right_difference}]
}

# pass, or fail with every comparison past the tolerance
proc coupling::verdict {path pairs {apart {}}} {
    variable tolerance
    set misses {}
    foreach row [compare [read_netlist $path] $pairs $apart] {
        lassign $row a third b other ca cb
        if {abs($ca - $cb) > $tolerance} {
            lappend misses [format "%s to %s %.2f fF, %s to %s %.2f fF" $a $third $ca $b $other $cb]
        }
    }
    if {[llength $misses]} {
        return "fail: [join $misses {; }]"
    }
    return pass
}

proc coupling::case {name pairs {apart {}}} {
    if {[catch {coupling::verdict tests/cases/coupling_$name.spice $pairs $apart} message]} {
        return "fail: $message"
    }
    return $message
}

test coupling-inside {a difference just inside the tolerance} {
    coupling::case inside {{a b}}
} pass

test coupling-past-a {a couples just past the tolerance more than b} {
    coupling::case past_a {{a b}}
} {fail: a to x 1.00 fF, b to x 0.49 fF}

test coupling-past-b {b couples just past the tolerance more than a} {
    coupling::case past_b {{a b}}
} {fail: a to x 0.49 fF, b to x 1.00 fF}

test coupling-large-near {a large coupling gets no share of its own} {
    coupling::case large_near {{a b}}
} {fail: a to x 50.00 fF, b to x 45.10 fF}

test coupling-large-past-a {a couples 5.1 fF more of 50 fF than b} {
    coupling::case large_past_a {{a b}}
} {fail: a to x 50.00 fF, b to x 44.90 fF}

test coupling-large-past-b {b couples 5.1 fF more of 50 fF than a} {
    coupling::case large_past_b {{a b}}
} {fail: a to x 44.90 fF, b to x 50.00 fF}

test coupling-swapped {a to d meets b to e, not b to d} {
    coupling::case swapped {{a b} {d e}}
} pass

test coupling-swapped-past {a to e and b to d differ past the tolerance} {
    coupling::case swapped_past {{a b} {d e}}
} {fail: a to e 1.00 fF, b to d 2.60 fF}

test coupling-worst-second {the larger of two misses, second in the netlist, is listed first} {
    coupling::case two_misses {{a b}}
} {fail: a to y 1.00 fF, b to y 3.00 fF; a to x 4.00 fF, b to x 2.40 fF}

test coupling-worst-first {the larger of two misses, first in the netlist, is listed first} {
    coupling::case two_misses_first {{a b}}
} {fail: a to x 3.00 fF, b to x 1.00 fF; a to y 2.40 fF, b to y 4.00 fF}

test coupling-apart {a net set apart is not compared} {
    coupling::case apart {{a b}} {x}
} pass

test coupling-apart-others {the nets not set apart are still compared} {
    coupling::case apart {{a b}} {y}
} {fail: a to x 3.00 fF, b to x 1.00 fF}

test coupling-apart-missing {a net set apart that the netlist does not hold fails} {
    coupling::case apart {{a b}} {z}
} {fail: net z has no capacitance in the netlist}

test coupling-missing {a missing netlist fails} {
    coupling::case no_such_file {{a b}}
} {fail: netlist tests/cases/coupling_no_such_file.spice is missing}

test coupling-garbled {a capacitor line cut short fails} {
    coupling::case garbled {{a b}}
} {fail: unreadable element on line 4 of tests/cases/coupling_garbled.spice: Cw1 b x}

test coupling-bad-value {a capacitor value that is not a number fails} {
    coupling::case bad_value {{a b}}
} {fail: unreadable element on line 4 of tests/cases/coupling_bad_value.spice: Cw1 b x 1.0e-15ff}

test coupling-suffix {values with and without a scale suffix add up alike} {
    coupling::case suffix {{a b}}
} pass

# Each expected value is written out in full, so a wrong scale in the reader
# cannot cancel against the same scale here.
test coupling-scales {every suffix and the plain exponents of extracted netlists read at their own scale} {
    set misses {}
    foreach {text expected} {
        1.5e-15 0.0000000000000015
        2.5E-16 0.00000000000000025
        7e-17 0.00000000000000007
        4.25e-18 0.00000000000000000425
        3e+2 300
        12 12
        5f 0.000000000000005
        4p 0.000000000004
        3n 0.000000003
        2u 0.000002
        2U 0.000002
        6m 0.006
        7k 7000
        8meg 8000000
        8MEG 8000000
        9g 9000000000
        1t 1000000000000
    } {
        set value [coupling::value $text]
        if {abs($value / $expected - 1) > 1e-12} {
            lappend misses "$text read as $value"
        }
    }
    join $misses {; }
} {}

test coupling-unparsed {a line of no known element fails} {
    coupling::case unparsed {{a b}}
} {fail: unparsed line 4 of tests/cases/coupling_unparsed.spice: Lw0 b x 1e-9}

test coupling-no-net {a pair net that the netlist does not hold fails} {
    coupling::case inside {{a c}}
} {fail: net c has no capacitance in the netlist}

test coupling-empty {a netlist without capacitance fails} {
    coupling::case empty {{a b}}
} {fail: netlist tests/cases/coupling_empty.spice holds no capacitance}

foreach {cell pairs apart} $coupling::cells {
    set path build/extracted/$cell.spice
    if {![catch {coupling::compare [coupling::read_netlist $path] $pairs $apart} rows] && [llength $rows]} {
        lassign [lindex $rows 0] a third b other ca cb
        puts [format "%s: largest difference %.2f fF, %s to %s %.2f fF against %s to %s %.2f fF" \
            $cell [expr {abs($ca - $cb)}] $a $third $ca $b $other $cb]
    }
    test coupling-$cell "matched nets of the extracted $cell" {
        if {[catch {coupling::verdict $path $pairs $apart} message]} {
            set message "fail: $message"
        }
        set message
    } pass
}

finish coupling
