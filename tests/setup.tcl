package require tcltest
namespace import tcltest::test tcltest::cleanupTests
tcltest::configure -verbose {fail error}

proc load_generators {} {
    uplevel #0 {source layout/lib/draw.tcl}
    foreach file [lsort [glob layout/primitives/*.tcl]] {
        uplevel #0 [list source $file]
    }
}

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted"
}

# The counts go to build/tests/SUITE.result for tests/summary.tcl.
proc finish {suite} {
    set passed $tcltest::numTests(Passed)
    set failed $tcltest::numTests(Failed)
    cleanupTests
    set handle [open build/tests/$suite.result w]
    puts $handle "$passed $failed"
    close $handle
}
