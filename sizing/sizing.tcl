set here [file dirname [file normalize [info script]]]
foreach file {run devices budget targets choices ota switches study report} {
    source [file join $here $file.tcl]
}
set sizing::root $here

set options [dict create -doc doc/sizing.rst -sizes sizing/sizes.spice -build build/sizing \
    -jobs [expr {[info exists env(SIZING_JOBS)] ? $env(SIZING_JOBS) : 2}]]
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "unknown option $option; known are [dict keys $options]"
        exit 2
    }
    dict set options $option $value
}
set sizing::build [dict get $options -build]
set sizing::jobs [dict get $options -jobs]

set conditions [sizing::conditions signoff/column.limits.toml]
set study [sizing::study $conditions]
sizing::write_file [dict get $options -sizes] [sizing::sizes_file]
sizing::write_file [file join $sizing::build device_tables.csv] [sizing::table_file [dict get $study tables]]
sizing::write_file [dict get $options -doc] [sizing::report $study "make sizing"]

dict for {name verdict} [dict get $study verdicts] {
    set target [dict get $sizing::targets $name]
    puts [format "%-18s %-6s %s at %s" $name [dict get $verdict verdict] \
        [sizing::format_value [dict get $verdict value] [dict get $target scale]] [dict get $verdict condition]]
}
