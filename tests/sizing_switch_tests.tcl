source tests/setup.tcl
source sizing/run.tcl
set sizing::root sizing
source sizing/switches.tcl

set folder build/tests/sizing_switch
file delete -force $folder
file mkdir $folder
set sizing::build $folder
set sizing::jobs 2

set hold [dict get [sizing::switch_choices] hold]
set switches [dict create hold $hold]
set cold {name cold}
set hot {name hot}

# a fake run folder from a case table and the charge lines of a log
proc fake_run {run table charges} {
    set path $::folder/fake/$run
    file delete -force $path
    file mkdir $path
    if {$table ne ""} {
        file copy tests/cases/sizing_switch_$table.txt $path/ron.txt
    }
    set lines {}
    foreach {label value} $charges {
        lappend lines "charge_$label = $value"
    }
    lappend lines "sizing run complete"
    sizing::write_file $path/run.log "[join $lines \n]\n"
    return [list $run $path]
}

proc pick {conditions folders} {
    set result [dict get [sizing::switch_results $conditions $::switches $folders] hold]
    return [dict map {key value} $result {
        expr {[string is double -strict $value] ? [format %.6g $value] : $value}
    }]
}

set cold_charges {050 -1.2e-14 150 -3e-15 250 1.1e-14}
set hot_charges {050 -1.5e-14 150 -2e-15 250 1.4e-14}
set unequal [concat \
    [fake_run switch_hold_cold low $cold_charges] \
    [fake_run switch_hold_hot high $hot_charges]]

test switch-worst-hot-last {the worst on-resistance at the second condition} {
    pick [list $cold $hot] $unequal
} {ron 2400 ron_condition hot ron_level 1.7 charge 1.5e-14 charge_condition hot charge_level 0.5 ron_max 2500 met 1}

test switch-worst-hot-first {the worst on-resistance at the first condition} {
    pick [list $hot $cold] $unequal
} {ron 2400 ron_condition hot ron_level 1.7 charge 1.5e-14 charge_condition hot charge_level 0.5 ron_max 2500 met 1}

set swapped [concat \
    [fake_run switch_hold_cold high $hot_charges] \
    [fake_run switch_hold_hot low $cold_charges]]

test switch-worst-cold-first {the worst at the other condition when the tables swap} {
    pick [list $cold $hot] $swapped
} {ron 2400 ron_condition cold ron_level 1.7 charge 1.5e-14 charge_condition cold charge_level 0.5 ron_max 2500 met 1}

test switch-worst-cold-last {swapped tables in the other order} {
    pick [list $hot $cold] $swapped
} {ron 2400 ron_condition cold ron_level 1.7 charge 1.5e-14 charge_condition cold charge_level 0.5 ron_max 2500 met 1}

test switch-ron-past {an on-resistance 0.5 ohm past ron_max is flagged} {
    dict get [pick [list $cold] [fake_run switch_hold_cold past $cold_charges]] met
} {0}

test switch-ron-within {an on-resistance 0.5 ohm within ron_max passes} {
    dict get [pick [list $cold] [fake_run switch_hold_cold within $cold_charges]] met
} {1}

test switch-no-run {a condition without a run} {
    refusal {pick [list $cold $hot] [fake_run switch_hold_cold low $cold_charges]}
} {no run switch_hold_hot}

test switch-no-folder {a run whose folder is gone} {
    refusal {pick [list $cold] [list switch_hold_cold $folder/fake/gone]}
} "no folder $folder/fake/gone for run switch_hold_cold"

test switch-no-table {a run that wrote no table} {
    refusal {pick [list $cold] [fake_run switch_hold_cold "" $cold_charges]}
} "no file $folder/fake/switch_hold_cold/ron.txt"

test switch-text-in-table {a table with a word in place of a number} {
    refusal {pick [list $cold] [fake_run switch_hold_cold text $cold_charges]}
} "table $folder/fake/switch_hold_cold/ron.txt: 'open' under ron is no number"

test switch-short-row {a table row without its on-resistance} {
    refusal {pick [list $cold] [fake_run switch_hold_cold short_row $cold_charges]}
} "table $folder/fake/switch_hold_cold/ron.txt: row '1.60000000e+00  1.60000000e+00' does not match its names"

test switch-no-charge {a log without the charge at 1.5 V} {
    refusal {pick [list $cold] [fake_run switch_hold_cold low {050 -1.2e-14 250 1.1e-14}]}
} {switch_hold_cold printed no charge_150}

test switch-nan-charge {a charge that is not a number} {
    refusal {pick [list $cold] [fake_run switch_hold_cold low {050 -1.2e-14 150 nan 250 1.1e-14}]}
} {unparsed figure line 'charge_150 = nan'}

test switch-deck-fingers {one instance line for each finger, and one run for each condition} {
    set conditions [sizing::conditions signoff/column.limits.toml]
    set decks [sizing::switch_decks [lrange $conditions 0 1] $switches]
    set text [dict get $decks switch_hold_tt_3.3]
    list [dict keys $decks] [regexp -all -line {^Xn\d+ left on right 0 nfinger$} $text] \
        [regexp -all -line {^Xp\d+ left off right vdd pfinger$} $text] \
        [regexp -all {sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=0.5 nf=1} $text]
} {{switch_hold_tt_3.0 switch_hold_tt_3.3} 2 2 1}

# Second route: the table's on-resistance at 1.5 V and tt, 3.3 V, against
# an operating point with 1 uA forced through a netlist written here.
test switch-ron-operating-point {the swept on-resistance within 2% of V/I at 1 uA} {
    set condition [sizing::condition [sizing::conditions signoff/column.limits.toml] tt_3.3]
    set decks [sizing::switch_decks [list $condition] $switches]
    set lines [list "hold switch at 1 uA" [sizing::header $condition] "Vsupply vdd 0 {vdd}" \
        "Vlevel a 0 1.5" "Iforce 0 b 1u"]
    foreach finger {1 2} {
        lappend lines "XMN$finger b vdd a 0 sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=0.5 nf=1"
        lappend lines "XMP$finger b 0 a vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1"
    }
    lappend lines .control "set num_threads=1" op "let ron = (v(b) - v(a)) / 1u" \
        {echo "ron_op = $&ron"} {echo "sizing run complete"} .endc .end
    dict set decks operating_point [join $lines \n]
    set folders [sizing::run_decks $decks]
    set rows [sizing::switch_table [file join [dict get $folders switch_hold_tt_3.3] ron.txt]]
    set swept [lindex [lmap row $rows {
        if {abs([dict get $row level] - 1.5) > 1e-6} continue
        dict get $row ron
    }] 0]
    set found [sizing::figures [sizing::read_file [file join [dict get $folders operating_point] run.log]]]
    set forced [sizing::figure $found ron_op operating_point]
    puts "on-resistance at 1.5 V, tt_3.3: swept $swept ohm, forced $forced ohm"
    expr {$forced > 0 && abs($swept - $forced) <= 0.02 * $forced}
} {1}

# The select rule by hand: 1 kOhm at VREF and 3 kOhm at most elsewhere give
# 4 kOhm with 2 pF, a pole of 19.894 MHz, against a crossover of 1 MHz.
proc select_rows {pairs} {
    return [lmap {level ron} $pairs {dict create level $level ron $ron}]
}
set select_low {0.5 1000 1.5 3000 2.5 1400}
set select_high {0.5 1000 1.5 1400 2.5 3000}

test select-pole-hand {the pole over the crossover against the hand value} {
    format %.4f [sizing::select_pole_ratio [select_rows $select_low] 0.5 2e-12 8e6 0.125]
} {19.8944}

test select-pole-largest-last {the largest resistance at the last level} {
    format %.4f [sizing::select_pole_ratio [select_rows $select_high] 0.5 2e-12 8e6 0.125]
} {19.8944}

test select-pole-past {a crossover just past a tenth of the pole falls under 10} {
    expr {[sizing::select_pole_ratio [select_rows $select_low] 0.5 2e-12 [expr {19.8944e6 / 10 * 1.0002 / 0.125}] 0.125] < 10}
} {1}

test select-pole-within {a crossover just within a tenth of the pole stays over 10} {
    expr {[sizing::select_pole_ratio [select_rows $select_low] 0.5 2e-12 [expr {19.8944e6 / 10 * 0.9998 / 0.125}] 0.125] > 10}
} {1}

test select-pole-no-vref {a table without a row at VREF} {
    refusal {sizing::select_pole_ratio [select_rows {0.6 1000 1.5 3000}] 0.5 2e-12 8e6 0.125}
} {the on-resistance table has no row at VREF 0.5 V}

test select-pole-garbled {a row whose resistance is a word} {
    refusal {sizing::select_pole_ratio [select_rows {0.5 1000 1.5 high}] 0.5 2e-12 8e6 0.125}
} {on-resistance row 'level 1.5 ron high' has no positive ron}

test select-pole-no-ugf {a unity-gain frequency that is missing} {
    refusal {sizing::select_pole_ratio [select_rows $select_low] 0.5 2e-12 {} 0.125}
} {unity-gain frequency '' is not a positive number}

file mkdir build/tests
finish sizing_switch_tests
