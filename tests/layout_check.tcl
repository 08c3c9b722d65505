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
    amplifier magic pass {pass amplifier \(amplifier\)} {}
    integrator magic pass {pass integrator \(integrator\)} {}
    integrator_no_switch magic pass {pass integrator_no_switch \(amplifier\)} {integrator\)}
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
    input_pair floating fail {input_pair: dummy: 32 tied gates of 32 lie off the body net of their ring} {pass}
    fold_mirror floating fail {fold_mirror: dummy: 16 tied gates of 16 lie off the body net of their ring} {pass}
    input_pair renamed fail {FAIL input_pair: [^\n]*renamed/input_pair.gds: the file holds cell load_mirror, not input_pair} {}
    fold_mirror classes_wrong fail {FAIL fold_mirror: is a mirror, where its class is pair} {}
    load_mirror classes_short fail {FAIL load_mirror: [^\n]*layout_classes_short.txt states no class for it} {}
    hold_switch classes_garbled fail {FAIL hold_switch: [^\n]*layout_classes_garbled.txt line 2 gives hold_switch the class 'swich', which is none of} {}
    hold_switch classes_twice fail {FAIL hold_switch: [^\n]*layout_classes_twice.txt line 3 names hold_switch a second time} {}
    feedback_bank classes_missing fail {FAIL feedback_bank: no class table at tests/cases/layout_classes_missing.txt} {}
}

# The library's own class of each cell, which make check-layout reads too
set class_table layout/reference/classes.txt

# Builds a library cell in a copy of the tree with the floating dummy patch.
proc floating_cell {cell} {
    global magicrc env folder
    set copy [file normalize $folder/floating]
    if {![file exists $copy]} {
        file mkdir $copy/build/gds
        file copy layout $copy
        file copy build/xschem $copy/build
        if {[catch {exec patch -s -d $copy -p1 < tests/cases/layout_floating_dummy.patch} output]} {
            file delete -force $copy
            error "the floating dummy patch does not apply: $output"
        }
    }
    set here [pwd]
    cd $copy
    set env(CELL) $cell
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc layout/make_cell.tcl >& build/gds/$cell.log} output]
    cd $here
    if {$status} {
        error "magic could not build $cell in $copy: $output"
    }
    return $copy/build/gds/$cell.gds
}

# The GDS that a case checks, built where the case needs it
proc make_case {name source gds} {
    global magicrc env folder
    switch $source {
        floating {
            return [floating_cell $name]
        }
        renamed {
            file mkdir $folder/renamed
            file copy -force build/gds/load_mirror.gds $folder/renamed/$name.gds
            return $folder/renamed/$name.gds
        }
        classes_wrong - classes_short - classes_garbled - classes_twice - classes_missing {
            return build/gds/$name.gds
        }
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
    return $gds
}

# Returns the verdict (pass, fail or the way the check broke) and its output.
proc run_check {gds {kit_root ""} {table ""}} {
    global env
    set saved $env(PDK_ROOT)
    if {$kit_root ne ""} {
        set env(PDK_ROOT) $kit_root
    }
    set arguments [list $gds]
    if {$table ne ""} {
        set arguments [list --classes $table $gds]
    }
    set status [catch {exec python3 scripts/check_layout.py {*}$arguments 2>@1} output options]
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
    if {[catch {make_case $name $source $folder/$name.gds} gds]} {
        incr failed
        puts "layout check case $name ($source) could not be built: $gds"
        continue
    }
    set kit_root ""
    set table ""
    switch -glob $source {
        nokit {set kit_root $folder/nokit}
        floating - renamed {set table $class_table}
        classes_* {set table tests/cases/layout_$source.txt}
    }
    lassign [run_check $gds $kit_root $table] verdict output
    judge "$name ($source)" $expected $pattern $absent $verdict $output
}

foreach file [lsort [glob layout/reference/*.tcl]] {
    set cell [file rootname [file tail $file]]
    set gds build/gds/$cell.gds
    if {![file exists $gds]} {
        incr failed
        puts "library cell $cell has no $gds: run make layouts first"
        continue
    }
    lassign [run_check $gds "" $class_table] verdict output
    judge $cell pass "pass $cell \\(" {} $verdict $output
}

puts "layout check tests: $passed passed, $failed failed in [expr {([clock milliseconds] - $start) / 1000.0}] s"
set handle [open build/tests/layout_check.result w]
puts $handle "$passed $failed"
close $handle
exit [expr {$failed > 0}]
