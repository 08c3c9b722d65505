source tests/setup.tcl

set folder build/tests/time_step
file delete -force $folder
file mkdir $folder

namespace eval steps {
    variable layout build/gds/integrator.gds
    variable supply 3.0
    variable fine 5n
    # the largest difference between the two steps, in the figure's unit
    variable benches {
        settling {figure time_us tolerance 0.05}
        linearity {figure error_pct tolerance 0.002}
    }
}

# ngspice carries on past an error in a control section and still exits
# with 0, so an error line refuses the log even where the figure follows.
# Tcl reads nan and inf as numbers, so they are refused by name.
proc steps::figure {log name} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small} $line]} {
            error "the log reports '[string trim $line]'"
        }
    }
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $log]
    if {[llength $found] == 0} {
        error "the log prints no $name"
    }
    if {[llength $found] > 2} {
        error "the log prints $name [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "unparsed figure line '[string trim [lindex $found 0]]'"
    }
    if {$value < 0} {
        error "the log prints $name = $value, which is negative"
    }
    return $value
}

# The index and four fields of each tran line of the deck. A bench that
# scales its stimulus runs a first transient before its measured one, and
# both take the fine step. A deck without a tran line, or a tran line
# without a maximum step, is refused.
proc steps::tran_lines {lines} {
    set found [lsearch -all -regexp $lines {(?i)^\s*\.?tran\M}]
    if {![llength $found]} {
        error "the deck has no tran line"
    }
    set entries {}
    foreach index $found {
        set line [lindex $lines $index]
        if {![regexp {(?i)^\s*\.?tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> print stop start maximum]} {
            error "the tran line '[string trim $line]' does not give print step, stop, start and maximum step"
        }
        lappend entries [list $index $print $stop $start $maximum]
    }
    return $entries
}

# the maximum step of the measured transient, the last one
proc steps::maximum_step {deck} {
    return [lindex [tran_lines [split $deck \n]] end end]
}

# the deck with the print step and maximum step of every tran line set to step
proc steps::with_step {deck step} {
    set lines [split $deck \n]
    foreach entry [tran_lines $lines] {
        lassign $entry index print stop start
        regexp {(?i)^\s*\.?tran} [lindex $lines $index] command
        set lines [lreplace $lines $index $index "$command $step $stop $start $step"]
    }
    return [join $lines \n]
}

proc steps::compare {name own fine tolerance} {
    if {abs($fine - $own) > $tolerance} {
        return "$name $own at the bench's step against $fine at the fine step, further apart than $tolerance"
    }
    return ""
}

# signoff sim exits non-zero when a row is missed, so its status is not
# read, and a run that broke leaves no run.sp. The integrator's layout is
# looked for first so that a missing layout fails with its own message.
proc steps::signoff_run {bench} {
    variable layout
    variable supply
    global folder
    if {![file exists $layout]} {
        error "the integrator has no layout at $layout, so there is no extracted netlist to run"
    }
    set out $folder/$bench
    catch {exec signoff sim signoff/column.toml $bench --corner tt --samples 0 -j 2 --out $out 2>@1} output
    set runs [glob -nocomplain -types d $out/spec/$bench/*_vdd_$supply]
    if {[llength $runs] != 1 || ![file exists [lindex $runs 0]/run.sp]} {
        error "signoff sim left no run of $bench at $supply V:\n$output"
    }
    return [list [file normalize [lindex $runs 0]] [file normalize $out/spice]]
}

# A copy runs as signoff runs its deck, in its own folder with signoff's
# start-up file and one thread. stdbuf keeps a message on stderr from
# landing inside a printed number. Returns the log and the CPU seconds.
proc steps::run {run name deck start} {
    set copy ${run}_$name
    file mkdir $copy
    file copy -force $run/cells.spice $copy
    write_file $copy/run.sp $deck
    set ::env(SPICE_USERINIT_DIR) $start
    set ::env(OMP_NUM_THREADS) 1
    set ::env(OPENBLAS_NUM_THREADS) 1
    set here [pwd]
    cd $copy
    set status [catch {exec /usr/bin/time -f "%U %S" -o cpu.txt stdbuf -oL ngspice -b run.sp >& run.log} message]
    cd $here
    if {$status} {
        error "ngspice failed in $copy: $message"
    }
    lassign [read_file $copy/cpu.txt] user system
    return [list [read_file $copy/run.log] [expr {$user + $system}]]
}

# The copy at the bench's own step must give signoff's figure, which shows
# that the copies run the deck as signoff did. It also gives the CPU time
# of that step, which signoff does not record.
proc steps::check_live {bench} {
    variable benches
    variable fine
    variable supply
    set name [dict get $benches $bench figure]
    lassign [signoff_run $bench] run start
    set signed [figure [read_file $run/run.log] $name]
    set deck [read_file $run/run.sp]
    set own_step [maximum_step $deck]
    lassign [run $run step_own $deck $start] log own_seconds
    set own [figure $log $name]
    lassign [run $run step_$fine [with_step $deck $fine] $start] log fine_seconds
    set figure [figure $log $name]
    puts [format "%s at tt and %s V: %s %s at %s in %.1f s CPU, %s at %s in %.1f s CPU" \
        $bench $supply $name $own $own_step $own_seconds $figure $fine $fine_seconds]
    if {$own != $signed} {
        error "the copy at the bench's step gives $name $own against signoff's $signed"
    }
    return [compare $name $own $figure [dict get $benches $bench tolerance]]
}

test settling_step {the settling time at 5 ns agrees with its time at the bench's step} -body {
    outcome {steps::check_live settling}
} -result pass

test linearity_step {the linearity error at 5 ns agrees with its error at the bench's step} -body {
    outcome {steps::check_live linearity}
} -result pass

test edges {figures just inside and just past each tolerance on each side} -body {
    dict map {bench row} $steps::benches {
        set tolerance [dict get $row tolerance]
        lmap difference [list [expr {0.99 * $tolerance}] [expr {1.01 * $tolerance}] \
                [expr {-0.99 * $tolerance}] [expr {-1.01 * $tolerance}]] {
            lindex [outcome {steps::compare x 1.0 [expr {1.0 + $difference}] $tolerance}] 0
        }
    }
} -result {settling {pass fail: pass fail:} linearity {pass fail: pass fail:}}

test parse {a clean log gives its figure} -body {
    steps::figure "before_step         =  5.010408e-01\ntime_us = 2.1022347503e+00\nNote: done" time_us
} -result 2.1022347503e+00

test parse_missing {a log without the figure fails} -body {
    outcome {steps::figure "swing_v = 1.9969045569e+00\nout_us = 1.9822347503e+00" time_us}
} -result "error: the log prints no time_us"

test parse_nan {a figure of nan fails} -body {
    outcome {steps::figure "error_pct = nan" error_pct}
} -result "error: unparsed figure line 'error_pct = nan'"

test parse_word {a refused figure fails} -body {
    outcome {steps::figure "time_us = refused, the output still moves in the last 2 us" time_us}
} -result "error: unparsed figure line 'time_us = refused, the output still moves in the last 2 us'"

test parse_error {a log with an ngspice error fails even with a figure} -body {
    outcome {steps::figure "Error: measure  before  (FIND) : out of interval\nerror_pct = 1.26e-02" error_pct}
} -result "error: the log reports 'Error: measure  before  (FIND) : out of interval'"

test parse_aborted {a log whose transient stopped fails} -body {
    outcome {steps::figure "doAnalyses: TRAN:  Timestep too small; time = 3.2e-06\ntime_us = 1.2" time_us}
} -result "error: the log reports 'doAnalyses: TRAN:  Timestep too small; time = 3.2e-06'"

test parse_twice {a log with the figure twice fails} -body {
    outcome {steps::figure "error_pct = 0.0126\nerror_pct = 0.0127" error_pct}
} -result "error: the log prints error_pct 2 times"

# Each bench's tran lines after the rewrite, and whether every other line
# is left as it was.
proc rewritten {bench} {
    set lines [split [read_file benches/$bench.sp] \n]
    set changed [split [steps::with_step [join $lines \n] 5n] \n]
    set indices [lmap entry [steps::tran_lines $lines] {lindex $entry 0}]
    set trans [lmap index $indices {lindex $changed $index}]
    foreach index [lsort -integer -decreasing $indices] {
        set lines [lreplace $lines $index $index]
        set changed [lreplace $changed $index $index]
    }
    return [list $trans [expr {$lines eq $changed}]]
}

test rewrite {each bench's tran lines alone take the fine step} -body {
    dict map {bench row} $steps::benches {rewritten $bench}
} -result {settling {{{tran 5n 14u 0 5n} {tran 5n 14u 0 5n}} 1} linearity {{{tran 5n 19.5u 0 5n} {tran 5n 239.5u 0 5n}} 1}}

test rewrite_none {a deck without a tran line fails} -body {
    outcome {steps::with_step ".control\nop\nprint v(out)\n.endc" 5n}
} -result "error: the deck has no tran line"

test rewrite_two {both tran lines of a deck take the fine step} -body {
    steps::with_step ".control\ntran 10n 2u 0 20n\nreset\n  tran 10n 14u 0 20n\n.endc" 5n
} -result ".control\ntran 5n 2u 0 5n\nreset\n  tran 5n 14u 0 5n\n.endc"

test rewrite_short {a tran line without a maximum step fails} -body {
    outcome {steps::with_step ".control\ntran 10n 14u 0 20n\ntran 10n 14u\n.endc" 5n}
} -result "error: the tran line 'tran 10n 14u' does not give print step, stop, start and maximum step"

test own_step {the measured transient's maximum step is the bench's step} -body {
    dict map {bench row} $steps::benches {
        steps::maximum_step [read_file benches/$bench.sp]
    }
} -result {settling 20n linearity 50n}

finish time_step
