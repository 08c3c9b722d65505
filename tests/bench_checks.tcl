source tests/setup.tcl

set folder build/tests/bench_checks
file delete -force $folder
file mkdir $folder

# Each line "name = number" of an ngspice log is a figure. A line of that
# shape whose value is no number is an error, never a skipped figure.
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s+=\s+(\S+)} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "unparsed figure line '[string trim $line]'"
        }
        dict set found $name $value
    }
    return $found
}

proc figure {found name where} {
    if {![dict exists $found $name]} {
        error "$where printed no $name"
    }
    return [dict get $found $name]
}

# The bench runs exactly as signoff runs it, and its figures come from the
# log of the named run. signoff sim also exits non-zero when a row is missed,
# so its status is not read, and a run that broke leaves no figures.
proc live_bench {root bench run arguments} {
    set log [file join $root build/signoff/column.sim.$bench/spec $bench $run run.log]
    file delete $log
    set here [pwd]
    cd $root
    catch {exec signoff sim signoff/column.toml $bench --schematic {*}$arguments 2>@1} output
    cd $here
    if {[catch {figures [read_file $log]} found]} {
        error "signoff sim $bench left no figures: $found\n$output"
    }
    return $found
}

proc second_route {deck} {
    if {[catch {exec ngspice -D ngbehavior=hsa -b $deck 2>@1} output]} {
        error "$deck failed:\n$output"
    }
    return [figures $output]
}

proc worse {a b} {
    if {abs($b) > abs($a)} {
        return $b
    }
    return $a
}

proc compare {what bench second tolerance} {
    if {abs($bench - $second) > $tolerance} {
        return "$what: bench $bench against $second by the second route, more than $tolerance apart"
    }
    return ""
}

# The difference over the slope agrees with the swept crossing to about
# 0.01%, so 1% leaves room for the model and still catches a sign or a
# factor of two.
proc check_pair {root} {
    set bench [live_bench $root pair tt_vdd_3.0_sample_1 {--corner tt --samples 2}]
    set second [second_route tests/cases/pair_offset_check.sp]
    set estimate [figure $second estimate_mv "the pair check"]
    return [compare offset_mv [figure $bench offset_mv "the pair bench"] $estimate [expr {0.01 * abs($estimate)}]]
}

# The operating point and the sweep solve the same circuit, so they agree to
# far below one thousandth of a percentage point.
proc check_mirror {root} {
    set bench [live_bench $root mirror tt_vdd_3.0 {--corner tt --samples 0}]
    set second [second_route tests/cases/mirror_ratio_check.sp]
    set fold [worse [figure $second fold_a_pct "the mirror check"] [figure $second fold_b_pct "the mirror check"]]
    set problems {}
    foreach {name value} [list fold_mid_pct $fold load_mid_pct [figure $second load_pct "the mirror check"]] {
        set problem [compare $name [figure $bench $name "the mirror bench"] $value 0.001]
        if {$problem ne ""} {
            lappend problems $problem
        }
    }
    return [join $problems \n]
}

# A copy holds what signoff sim reads, with a deliberate test bug applied.
proc planted_copy {name patch} {
    global folder
    set copy [file normalize $folder/$name]
    file delete -force $copy
    file mkdir $copy/build
    file copy benches signoff $copy
    file copy build/xschem $copy/build
    if {[catch {exec patch -s -d $copy -p1 < $patch} output]} {
        error "$patch does not apply: $output"
    }
    return $copy
}

test pair_live {the live pair bench agrees with the second route} -body {
    outcome {check_pair .}
} -result pass

test mirror_live {the live mirror bench agrees with the second route} -body {
    outcome {check_mirror .}
} -result pass

test pair_sign_bug {a pair bench with swapped gate signs fails} -body {
    set copy [planted_copy pair_sign tests/cases/bench_pair_sign.patch]
    string range [outcome {check_pair $copy}] 0 15
} -result "fail: offset_mv:"

test mirror_ratio_bug {a mirror bench that expects four units fails} -body {
    set copy [planted_copy mirror_ratio tests/cases/bench_mirror_ratio.patch]
    string range [outcome {check_mirror $copy}] 0 18
} -result "fail: fold_mid_pct:"

test missing_bench {a copy without the pair bench fails} -body {
    set copy [planted_copy missing_bench tests/cases/bench_pair_sign.patch]
    file delete $copy/benches/pair_offset.sp
    string range [outcome {check_pair $copy}] 0 5
} -result "error:"

test tolerance_edges {agreement is judged at the tolerance from either side} -body {
    list [compare x 1.0 1.0 0.001] [compare x 1.0009 1.0 0.001] [compare x 0.9991 1.0 0.001] \
        [expr {[compare x 1.0011 1.0 0.001] ne ""}] [expr {[compare x 0.9989 1.0 0.001] ne ""}]
} -result {{} {} {} 1 1}

test worse_either_order {the output of larger magnitude is taken in both orders} -body {
    list [worse 0.2 -0.5] [worse -0.5 0.2] [worse 0.3 0.1] [worse 0.1 0.3]
} -result {-0.5 -0.5 0.3 0.3}

test figures_read {figures come from name = number lines} -body {
    set found [figures "title line\noffset_mv           =  -6.320310e-01\nfold_error_pct = 7.3e-02 at=  2.5\n"]
    list [figure $found offset_mv test] [figure $found fold_error_pct test]
} -result {-6.320310e-01 7.3e-02}

test figure_missing {a figure that the log lacks is an error} -body {
    outcome {figure [figures "offset_mv = 1.0"] load_mid_pct "the mirror bench"}
} -result "error: the mirror bench printed no load_mid_pct"

test figure_garbled {a figure line without a number is an error} -body {
    outcome {figures "offset_mv = failed"}
} -result "error: unparsed figure line 'offset_mv = failed'"

test log_missing {a run without a log is an error} -body {
    outcome {read_file $folder/none/run.log}
} -result "error: no file at build/tests/bench_checks/none/run.log"

finish bench_checks
