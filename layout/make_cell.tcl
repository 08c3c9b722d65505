set status [catch {
    set cell $env(CELL)
    source layout/lib/draw.tcl
    foreach file [lsort [glob layout/primitives/*.tcl]] {
        source $file
    }
    if {[file exists layout/blocks/$cell.tcl]} {
        source layout/blocks/$cell.tcl
    } else {
        source layout/reference/$cell.tcl
    }
    column::write_gds $cell build/gds/$cell.gds
} message]
if {$status} {
    puts stderr "layout of $cell failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
