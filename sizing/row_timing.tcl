set here [file dirname [file normalize [info script]]]
foreach file {run devices budget targets choices ota switches study report} {
    source [file join $here $file.tcl]
}
set sizing::root $here
set sizing::build build/row_timing

# The mismatch samples, 40 of each bench's 50 runs, run at tt and 3.0 V.
namespace eval row_timing {
    variable conditions {tt_3.0 ss_hot_3.0}
    variable cin 10e-12
    variable swing 1.0
    variable window 20e-6
    variable points 4000
    variable benches 5
    variable runs_per_bench 50
    variable row_windows 2
}

proc row_timing::gate {name left right on off switch} {
    set lines {}
    foreach type {n p} body {0 vdd} gate [list $on $off] {
        set size "W=[dict get $switch ${type}width] L=[dict get $switch ${type}length] nf=1"
        for {set finger 1} {$finger <= [dict get $switch ${type}fingers]} {incr finger} {
            lappend lines "X${name}_$type$finger $left $gate $right $body sky130_fd_pr__${type}fet_g5v0d10v5 $size"
        }
    }
    return [join $lines \n]
}

# The load run keeps the deck and its operating point, without the transient.
proc row_timing::deck {conditions passives condition transient} {
    variable cin
    variable swing
    variable window
    variable points
    set name [dict get $condition name]
    set factor [sizing::resistor_factor $conditions $passives $name]
    set switches [sizing::switch_choices]
    set feedback [dict get $sizing::passive_sides feedback]
    set hold [dict get $sizing::hold_options [chosen_hold]]
    set cf [expr {$sizing::feedback_units * [dict get $passives $name feedback_unit]}]
    if {$transient} {
        set step [format %g [expr {$window / $points}]]
        set analysis [join [list "tran $step $window 0 $step" \
            "meas tran output_before find v(out) at=10u" \
            "meas tran output_after find v(out) at=19u" \
            "meas tran hold_after find v(hold) at=[format %g [expr {$window * 1e6}]]u" \
            "let output_step = output_after - output_before" \
            "print output_step"] \n]
    } else {
        set analysis "op\nlet output_rest = v(out)\nprint output_rest"
    }
    return [sizing::deck row_window [list @condition@ $name \
        @header@ [sizing::ota_header $condition $factor] @netlist@ [sizing::ota_netlist] \
        @reference@ $sizing::reference_current @vref@ $sizing::vref @cin@ $cin \
        @nodeset@ [sizing::nodeset $condition [list sum $sizing::vref] $sizing::vref] \
        @feedback@ [sizing::repeat $sizing::feedback_units "XCfeedback_@index@ sum out sky130_fd_pr__cap_mim_m3_1 W=$feedback L=$feedback"] \
        @injection@ [sizing::injection_bank sum] \
        @reset@ [gate reset sum out reset reset_off [dict get $switches reset]] \
        @resistor_width@ $sizing::resistor_width @resistor_length@ [sizing::resistor_length [expr {[dict get $hold noise] / 1e3}]] \
        @sample@ [gate sample aft hold sample sample_off [dict get $switches hold]] \
        @discharge@ [gate discharge hold vref discharge discharge_off [dict get $switches hold]] \
        @hold_side@ [dict get $hold side] \
        @test_capacitance@ $sizing::test_capacitance \
        @test_step@ [format %.6g [expr {$swing * $cf / $sizing::test_capacitance}]] \
        @analysis@ $analysis]]
}

# the hold option whose side the sizes file gives
proc row_timing::chosen_hold {} {
    set sizes [sizing::read_file sizing/sizes.spice]
    if {![regexp {hold_capacitor_side=(\S+)} $sizes -> side]} {
        error "sizing/sizes.spice gives no hold_capacitor_side"
    }
    dict for {option hold} $sizing::hold_options {
        if {[dict get $hold side] == $side} {
            return $option
        }
    }
    error "no hold option has the side $side of sizing/sizes.spice"
}

# user plus system seconds of one ngspice run, and its figures
proc row_timing::run {run text} {
    set folder [file join $sizing::build $run]
    file delete -force $folder
    sizing::write_file [file join $folder deck.sp] "$text\n"
    set command "cd '$folder' && exec /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b deck.sp > run.log 2>&1"
    if {[catch {exec sh -c $command} message]} {
        error "ngspice failed in $run ($message), see [file join $folder run.log]"
    }
    set log [sizing::read_file [file join $folder run.log]]
    if {![string match "*sizing run complete*" $log]} {
        error "run $run stopped early, see [file join $folder run.log]"
    }
    if {[regexp -line -nocase {^.*\yerror\y.*$} $log line]} {
        error "run $run: [string trim $line]"
    }
    set times [string trim [sizing::read_file [file join $folder cpu.txt]]]
    if {![regexp {^([0-9.]+) ([0-9.]+)$} $times -> user system]} {
        error "run $run: unread process times '$times'"
    }
    return [list [expr {$user + $system}] [sizing::figures $log]]
}

set ::env(OMP_NUM_THREADS) 1
set limits [sizing::conditions signoff/column.limits.toml]
set conditions [lmap name $row_timing::conditions {sizing::condition $limits $name}]
set passives [sizing::passives $conditions]

set microseconds [expr {$row_timing::window * 1e6}]
set rows {}
foreach condition $conditions {
    set name [dict get $condition name]
    lassign [row_timing::run window_$name [row_timing::deck $conditions $passives $condition 1]] total found
    lassign [row_timing::run load_$name [row_timing::deck $conditions $passives $condition 0]] load rest

    # a window that did not integrate the step times nothing useful
    set step [sizing::figure $found output_step window_$name]
    set held [expr {[sizing::figure $found hold_after window_$name] - [sizing::figure $found output_after window_$name]}]
    sizing::figure $rest output_rest load_$name
    if {abs($step - $row_timing::swing) > 0.1 * $row_timing::swing} {
        error "window_$name moved the output by $step V, not about $row_timing::swing V"
    }
    if {abs($held) > 0.01} {
        error "window_$name left the hold capacitor $held V off the output"
    }
    set transient [expr {$total - $load}]
    if {$transient <= 0} {
        error "window_$name took $total s, no more than its load run's $load s"
    }
    lappend rows [list $name $total $load $transient $microseconds [expr {$transient / $microseconds}]]
}

puts [format "%-12s %10s %14s %14s %14s %10s" condition "CPU (s)" "load, op (s)" "transient (s)" "simulated (us)" "s per us"]
foreach row $rows {
    puts [format "%-12s %10.2f %14.2f %14.2f %14.1f %10.3f" {*}$row]
}

# Each bench run simulates one window, a row bench run two.
puts ""
puts [format "%-12s %14s %14s" condition "CPU (min)" "2 cores (min)"]
foreach row $rows {
    lassign $row name total load transient
    set runs [expr {$row_timing::benches * $row_timing::runs_per_bench}]
    set seconds [expr {$runs * $total + $row_timing::runs_per_bench * ($row_timing::row_windows - 1) * $transient}]
    puts [format "%-12s %14.1f %14.1f" $name [expr {$seconds / 60}] [expr {$seconds / 120}]]
}
