set here [file dirname [file normalize [info script]]]
foreach file {run devices budget targets choices ota switches study report} {
    source [file join $here $file.tcl]
}
set sizing::root $here

set options [sizing::options {-doc doc/sizing.rst -sizes sizing/sizes.spice} $argv]

set conditions [sizing::conditions signoff/column.limits.toml]
set study [sizing::study $conditions]
sizing::write_file [dict get $options -sizes] [sizing::sizes_file [dict get $study hold]]
sizing::write_file [file join $sizing::build device_tables.csv] [sizing::table_file [dict get $study tables]]
sizing::write_file [dict get $options -doc] [sizing::report $study "make sizing"]

dict for {name verdict} [dict get $study verdicts] {
    set target [dict get $sizing::targets $name]
    puts [format "%-18s %-6s %s at %s" $name [dict get $verdict verdict] \
        [sizing::format_value [dict get $verdict value] [dict get $target scale]] [dict get $verdict condition]]
}
