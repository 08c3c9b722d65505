source tests/setup.tcl

set folder build/tests/linearity_fit
file delete -force $folder
file mkdir $folder

namespace eval linearity {
    variable bench benches/linearity.sp
    variable tolerance 1e-6
    variable limit 0.1
}

# The bench's line that sets the charges, then its fit from "let spread ="
# through "let error_pct =".
proc linearity::fit_lines {text where} {
    set lines [split $text \n]
    foreach {name start} {charge charge spread spread figure error_pct} {
        set $name [lsearch -regexp $lines "^\\s*let\\s+$start\\s*="]
        if {[set $name] < 0} {
            error "$where has no line 'let $start ='"
        }
    }
    if {$figure < $spread || $spread < $charge} {
        error "$where does not set the charges, spread and error_pct in that order"
    }
    return [concat [list [lindex $lines $charge]] [lrange $lines $spread $figure]]
}

# ngspice -b stops with an error on a deck without a circuit or an
# analysis, so the deck carries a resistor and solves its operating point.
proc linearity::deck {fit values} {
    return [join [list "linearity fit" "Vfit in 0 1" "Rfit in 0 1k" .control op \
        [lindex $fit 0] "compose sampled values [join $values]" {*}[lrange $fit 1 end] \
        "print error_pct" .endc .end] \n]
}

# ngspice carries on past an error in a control section and still exits
# with 0, so any error or warning in the log refuses the run. Tcl reads nan
# and inf as numbers, so they are refused by name.
proc linearity::figure {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|warning)\M} $line]} {
            error "the fit run reported '[string trim $line]'"
        }
    }
    set found [regexp -all -inline -line {^\s*error_pct\s+=\s+(\S+)} $log]
    if {[llength $found] == 0} {
        error "the fit run printed no error_pct"
    }
    if {[llength $found] > 2} {
        error "the fit run printed error_pct [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value < 0} {
        error "unparsed figure line '[string trim [lindex $found 0]]'"
    }
    return $value
}

# The start-up file repeats the settings that signoff gives the bench, so
# the fit prints its figure with the same digits.
proc linearity::run {name values {fit {}}} {
    variable bench
    global folder
    if {$fit eq {}} {
        set fit [fit_lines [read_file $bench] $bench]
    }
    set here [file normalize $folder]
    write_file $here/.spiceinit "set num_threads=1\nset numdgt=10\nset ngbehavior=hsa\n"
    write_file $here/$name.sp "[deck $fit $values]\n"
    set ::env(SPICE_USERINIT_DIR) $here
    if {[catch {exec ngspice -b $here/$name.sp 2>@1} output]} {
        error "ngspice failed on $name:\n$output"
    }
    write_file $here/$name.log $output
    return [figure $output]
}

# the largest residual from the least-squares line, in percent of 2.0 V
proc linearity::least_squares {values} {
    set count [llength $values]
    if {$count != 11} {
        error "$count values, not 11"
    }
    set middle [expr {($count - 1) / 2.0}]
    set mean 0.0
    foreach value $values {
        set mean [expr {$mean + $value / $count}]
    }
    set product 0.0
    set square 0.0
    set charge 0
    foreach value $values {
        set product [expr {$product + ($charge - $middle) * ($value - $mean)}]
        set square [expr {$square + ($charge - $middle) ** 2}]
        incr charge
    }
    set slope [expr {$product / $square}]
    set worst 0.0
    set charge 0
    foreach value $values {
        set worst [expr {max($worst, abs($value - $mean - $slope * ($charge - $middle)))}]
        incr charge
    }
    return [expr {100 * $worst / 2.0}]
}

proc linearity::check {figure hand} {
    variable tolerance
    if {abs($figure - $hand) > $tolerance * abs($hand)} {
        return "fit $figure against [format %.10g $hand] by hand"
    }
    return ""
}

proc linearity::recorded {path} {
    set found [regexp -all -inline -line {^outputs\s+(.*)$} [read_file $path]]
    if {[llength $found] != 2} {
        error "$path holds [expr {[llength $found] / 2}] outputs lines, not one"
    }
    return [lindex $found 1]
}

# 0.5 V plus 0.2 V per charge, with volts added at the given samples
proc linearity::line {{added {}}} {
    lmap charge {0 1 2 3 4 5 6 7 8 9 10} {
        set value [expr {0.5 + 0.2 * $charge}]
        if {[dict exists $added $charge]} {
            set value [expr {$value + [dict get $added $charge]}]
        }
        set value
    }
}

# On charges 0 to 10 the parabola x(10 - x) has mean 15 and no slope, so a
# bow of c leaves its largest residual, 15c, at both ends.
proc linearity::bow {size} {
    lmap charge {0 1 2 3 4 5 6 7 8 9 10} {
        expr {0.5 + 0.2 * $charge + $size * $charge * (10 - $charge)}
    }
}

proc linearity::bow_pct {size} {
    return [expr {100 * 15 * abs($size) / 2.0}]
}

# A spike s at charge k leaves a residual of s (1 - h) at k itself and -s h
# at each other charge i, where h is 1/11 + (i - 5)(k - 5)/110. So 3 mV at the
# middle with -2 mV at charge 0 leaves 32/11 mV at the middle and -18/11 mV
# at charge 0, and a spike at either end keeps 15/22 of itself.
set worst_cases [dict create \
    positive [list [linearity::line {5 3e-3 0 -2e-3}] [expr {100 * 32e-3 / 11 / 2}]] \
    negative [list [linearity::line {5 -3e-3 0 2e-3}] [expr {100 * 32e-3 / 11 / 2}]] \
    first [list [linearity::line {0 4e-3}] [expr {100 * 4e-3 * 15 / 22 / 2}]] \
    last [list [linearity::line {10 4e-3}] [expr {100 * 4e-3 * 15 / 22 / 2}]]]

test fit_found {the bench holds its charges and fit in order} -body {
    set fit [linearity::fit_lines [read_file $linearity::bench] $linearity::bench]
    list [regexp {^\s*let\s+charge\s*=} [lindex $fit 0]] [regexp {^\s*let\s+spread\s*=} [lindex $fit 1]] \
        [regexp {^\s*let\s+error_pct\s*=} [lindex $fit end]]
} -result {1 1 1}

test fit_missing {a bench without its error_pct line fails} -body {
    set text [regsub -all -line {^\s*let\s+error_pct\s*=.*$} [read_file $linearity::bench] {}]
    outcome {linearity::fit_lines $text copy}
} -result "error: copy has no line 'let error_pct ='"

test fit_order {a bench whose fit comes before its charges fails} -body {
    outcome {linearity::fit_lines "let spread = 1\nlet error_pct = 1\nlet charge = vector(11)" copy}
} -result "error: copy does not set the charges, spread and error_pct in that order"

test parse_nan {a figure of nan fails} -body {
    outcome {linearity::figure "error_pct = nan"}
} -result "error: unparsed figure line 'error_pct = nan'"

test parse_missing {a log without the figure fails} -body {
    outcome {linearity::figure "span_v = 2.0"}
} -result "error: the fit run printed no error_pct"

test parse_error {a log with an ngspice error fails even with a figure} -body {
    outcome {linearity::figure "Error: RHS \"residual\" invalid\nerror_pct = 0.01"}
} -result "error: the fit run reported 'Error: RHS \"residual\" invalid'"

test straight {an exact straight line leaves no error} -body {
    expr {[linearity::run straight [linearity::line]] < 1e-9}
} -result 1

test recorded {the recorded outputs give the figure of the residual computed in Tcl} -body {
    set values [linearity::recorded tests/cases/linearity_outputs.txt]
    outcome {linearity::check [linearity::run recorded $values] [linearity::least_squares $values]}
} -result pass

test bow {bows of either sign give 15c at the ends} -body {
    lmap size {1e-4 -1e-4 1e-3} {
        outcome {linearity::check [linearity::run bow_$size [linearity::bow $size]] [linearity::bow_pct $size]}
    }
} -result {pass pass pass}

test bow_limit {bows just past and just inside the limit land on their sides of it} -body {
    lmap pct {0.1001 0.0999} {
        set size [expr {$pct / 750.0}]
        set figure [linearity::run bow_limit_$pct [linearity::bow $size]]
        list [outcome {linearity::check $figure [linearity::bow_pct $size]}] [expr {$figure > $linearity::limit}]
    }
} -result {{pass 1} {pass 0}}

test worst {the largest residual is picked whatever its sign and place} -body {
    dict map {name case} $worst_cases {
        outcome {linearity::check [linearity::run worst_$name [lindex $case 0]] [lindex $case 1]}
    }
} -result {positive pass negative pass first pass last pass}

test second_route {the Tcl residual gives the hand values} -body {
    set cases [dict map {name case} $worst_cases {
        outcome {linearity::check [linearity::least_squares [lindex $case 0]] [lindex $case 1]}
    }]
    lappend cases bow [outcome {linearity::check [linearity::least_squares [linearity::bow 1e-4]] [linearity::bow_pct 1e-4]}]
} -result {positive pass negative pass first pass last pass bow pass}

test fit_without_abs {a fit that takes the largest signed residual misses the negative case} -body {
    set fit [linearity::fit_lines [read_file $linearity::bench] $linearity::bench]
    set signed [lmap line $fit {string map {abs(residual) residual} $line}]
    if {$signed eq $fit} {
        error "the bench's fit takes no abs(residual)"
    }
    lassign [dict get $worst_cases negative] values hand
    lindex [outcome {linearity::check [linearity::run signed $values $signed] $hand}] 0
} -result fail:

test short_list {a list of 10 values is refused} -match glob -body {
    refusal {linearity::run short [lrange [linearity::line] 0 end-1]}
} -result "the fit run reported *"

test text_value {a value that is no number is refused} -match glob -body {
    refusal {linearity::run text [lreplace [linearity::line] 5 5 abc]}
} -result "the fit run reported *"

# ngspice extends the shorter of two vectors with its last value, and the fit
# never compares the lengths of sampled and charge, so 12 values give a
# figure. Ten are refused only because span_v reads sampled[10].
test long_list {a list of 12 values is refused} -constraints knownBug -match glob -body {
    refusal {linearity::run long [concat [linearity::line] 2.7]}
} -result "the fit run *"

finish linearity_fit
