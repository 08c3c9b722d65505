set decks {tests/cases/pair_offset_check.sp tests/cases/mirror_ratio_check.sp}
set passed 0
set failed 0
foreach deck $decks {
    set name [file rootname [file tail $deck]]
    if {[catch {exec ngspice -D ngbehavior=hsa -b $deck 2>@1} output]} {
        set ok 0
    } else {
        set ok [regexp "$name: pass" $output]
    }
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "$name failed:\n$output"
    }
}
set handle [open build/tests/bench_checks.result w]
puts $handle "$passed $failed"
close $handle
