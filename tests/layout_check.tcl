set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set folder build/tests/layout_check
file delete -force $folder
file mkdir $folder

# Each case names how its GDS is made, the verdict it must get, a pattern that
# the check must print and one that it must not print.
set cases {
    ring_closed magic pass {pass ring_closed \(single device\)} {}
    nwell_ring_closed magic pass {pass nwell_ring_closed \(single device\)} {}
    ring_gap_left magic fail {p-tap loop[^\n]*\n[^\n]*local interconnect loop[^\n]*\n[^\n]*metal 1 loop} {}
    ring_gap_right magic fail {p-tap loop[^\n]*\n[^\n]*local interconnect loop[^\n]*\n[^\n]*metal 1 loop} {}
    nwell_ring_gap_bottom magic fail {n-tap loop[^\n]*\n[^\n]*local interconnect loop[^\n]*\n[^\n]*metal 1 loop} {}
    ring_gap_tap magic fail {no closed n-tap loop} {local interconnect loop|metal 1 loop}
    ring_gap_li magic fail {no closed local interconnect loop} {p-tap loop|metal 1 loop}
    ring_gap_metal1 magic fail {no closed metal 1 loop} {n-tap loop|local interconnect loop}
    pair_dummies magic pass {pass pair_dummies \(pair\)} {}
    pair_no_left_dummy magic fail {row 1 of 2[^\n]* left end[^\n]*\n[^\n]*row 2 of 2[^\n]* left end} {right end}
    pair_no_right_dummy magic fail {row 1 of 2[^\n]* right end[^\n]*\n[^\n]*row 2 of 2[^\n]* right end} {left end}
    pair_row2_no_left_dummy magic fail {row 2 of 2[^\n]* left end} {row 1 of 2|right end}
    pair_row1_no_right_dummy magic fail {row 1 of 2[^\n]* right end} {row 2 of 2|left end}
    pair_untied_end magic fail {row 1 of 2[^\n]* left end} {row 2 of 2|right end}
    pair_shared_drain magic fail {pair_shared_drain: fits no class} {}
    mirror_no_right_dummy magic fail {row 2 of 2[^\n]* right end} {row 1 of 2|left end}
    mirror_no_diode magic fail {mirror_no_diode: fits no class} {}
    two_devices magic fail {two_devices: fits no class: found 4 active and 0 idle nfet_g5v0d10v5 gates \(2 devices} {}
    inverter magic fail {inverter: fits no class: found 2 active and 0 idle nfet_g5v0d10v5 gates, 2 active and 0 idle pfet_g5v0d10v5 gates} {}
    switch_dummies magic pass {pass switch_dummies \(switch\)} {}
    switch_bare magic pass {pass switch_bare \(switch\)} {}
    switch_same_gate magic fail {switch_same_gate: fits no class} {}
    capacitors magic pass {found no 5 V MOS gate and 2 MIM capacitors\nlayout check: pass capacitors \(capacitor array\)} {}
    switched_capacitors magic pass {pass switched_capacitors \(switched capacitor bank\)} {}
    capacitor_device magic fail {capacitor_device: fits no class} {}
    thin_oxide magic fail {thin_oxide: device: 2 gates of neither nfet_g5v0d10v5 nor pfet_g5v0d10v5} {}
    missing missing fail {missing.gds: no such file} {}
    garbled garbled fail {garbled.gds: unreadable GDS: ENDEL} {}
    truncated truncated fail {truncated.gds: unreadable GDS: Unexpected end-of-file} {}
    no_cell structure fail {no_cell.gds: the GDS holds no cell} {}
    two_top_cells structure fail {two_top_cells.gds: the GDS has 2 top cells: left right} {}
    nokit nokit fail {no layer properties file at [^\n]*/nokit/sky130A/} {}
}

# The class that each library cell must land in, once the cell exists.
set classes {
    input_pair pair
    fold_mirror mirror
    load_mirror mirror
    nwell_ring_ref {single device}
    ptap_ring_ref {single device}
    injection_bank {capacitor array}
    feedback_bank {switched capacitor bank}
    hold_switch switch
    hold_switch_bare switch
}

proc make_case {name source gds} {
    global magicrc env folder
    switch $source {
        magic {
            set env(LAYOUT_CASE) tests/cases/layout_$name.tcl
            set env(LAYOUT_GDS) $gds
            exec magic -dnull -noconsole -rcfile $magicrc tests/cases/layout_build.tcl >& $folder/$name.magic.log
        }
        missing {}
        garbled {
            # each line is a record's name and its bytes in hex
            set handle [open tests/cases/layout_garbled.txt r]
            set hex ""
            foreach line [split [read $handle] \n] {
                append hex [join [lrange $line 1 end] ""]
            }
            close $handle
            set handle [open $gds wb]
            puts -nonewline $handle [binary format H* $hex]
            close $handle
        }
        truncated {
            set handle [open $folder/ring_closed.gds rb]
            set data [read $handle]
            close $handle
            set handle [open $gds wb]
            puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
            close $handle
        }
        structure {
            exec python3 tests/cases/layout_structure.py $name $gds 2>@1
        }
        nokit {
            file copy -force $folder/ring_closed.gds $gds
        }
        default {
            error "unknown source '$source'"
        }
    }
}

# Returns the verdict (pass, fail or the way the check broke) and its output.
proc run_check {gds {kit_root ""}} {
    global env
    set saved $env(PDK_ROOT)
    if {$kit_root ne ""} {
        set env(PDK_ROOT) $kit_root
    }
    set status [catch {exec python3 scripts/check_layout.py $gds 2>@1} output options]
    set env(PDK_ROOT) $saved
    regsub {\nchild process exited abnormally$} $output "" output
    set last [lindex [split [string trim $output] \n] end]
    if {!$status && [string match "layout check: pass *" $last]} {
        return [list pass $output]
    }
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS" && [lindex [dict get $options -errorcode] 2] == 1
            && [string match "layout check: FAIL *" $last]} {
        return [list fail $output]
    }
    return [list "broken ($code)" $output]
}

set passed 0
set failed 0
set start [clock milliseconds]
proc judge {name expected pattern absent verdict output} {
    global passed failed
    set misses {}
    if {$verdict ne $expected} {
        lappend misses "expected $expected, got $verdict"
    }
    if {$pattern ne "" && ![regexp -lineanchor -- $pattern $output]} {
        lappend misses "no match for '$pattern'"
    }
    if {$absent ne "" && [regexp -- $absent $output]} {
        lappend misses "unexpected match for '$absent'"
    }
    if {[llength $misses]} {
        incr failed
        puts "layout check case $name missed: [join $misses {; }]\n$output\n"
    } else {
        incr passed
    }
}

foreach {name source expected pattern absent} $cases {
    set gds $folder/$name.gds
    if {[catch {make_case $name $source $gds} message]} {
        incr failed
        puts "layout check case $name could not be built: $message"
        continue
    }
    set kit_root ""
    if {$source eq "nokit"} {
        set kit_root $folder/nokit
    }
    lassign [run_check $gds $kit_root] verdict output
    judge $name $expected $pattern $absent $verdict $output
}

foreach file [lsort [glob layout/reference/*.tcl]] {
    set cell [file rootname [file tail $file]]
    set gds build/gds/$cell.gds
    if {![file exists $gds]} {
        incr failed
        puts "library cell $cell has no $gds: run make layouts first"
        continue
    }
    set pattern "pass $cell \\("
    if {[dict exists $classes $cell]} {
        set pattern "pass $cell \\([dict get $classes $cell]\\)"
    }
    lassign [run_check $gds] verdict output
    judge $cell pass $pattern {} $verdict $output
}

puts "layout check tests: $passed passed, $failed failed in [expr {([clock milliseconds] - $start) / 1000.0}] s"
set handle [open build/tests/layout_check.result w]
puts $handle "$passed $failed"
close $handle
