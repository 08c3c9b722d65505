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

proc read_file {path} {
    if {![file exists $path]} {
        error "no file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A check that returns nothing passes, one that returns words fails with them,
# and one that stops with an error is neither.
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    if {$message eq ""} {
        return pass
    }
    return "fail: $message"
}

# The counts go to build/tests/SUITE.result for tests/summary.tcl.
proc finish {suite} {
    set passed $tcltest::numTests(Passed)
    set failed $tcltest::numTests(Failed)
    cleanupTests
    set handle [open build/tests/$suite.result w]
    puts $handle "$passed $failed"
    close $handle
    if {$failed > 0} {
        exit 1
    }
}

# Area in um^2 of each layer painted in the cell itself, leaving out its
# subcells, from the cell saved under build/tests/painted. The folder is set
# with cellname filepath, because save with a path renames the cell. Magic
# writes coordinates in the kit's lambda of 0.01 um, scaled by the ratio of
# the magscale line when the file has one.
proc painted_areas {cell} {
    set folder build/tests/painted
    file mkdir $folder
    file delete $folder/$cell.mag
    cellname filepath $cell $folder
    load $cell
    save
    set handle [open $folder/$cell.mag r]
    set text [read $handle]
    close $handle
    set unit 0.01
    set layer ""
    set sums [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\w+) >>$} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            dict incr sums $layer [expr {($x2 - $x1) * ($y2 - $y1)}]
        }
    }
    return [area_list [dict map {layer sum} $sums {expr {$sum * $unit * $unit}}]]
}

# Layers in order, each area rounded to 1e-6 um^2, well under the grid's
# 2.5e-5 um^2.
proc area_list {areas} {
    set result {}
    foreach layer [lsort [dict keys $areas]] {
        lappend result $layer [format %.6f [dict get $areas $layer]]
    }
    return $result
}
