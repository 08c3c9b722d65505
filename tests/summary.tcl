set folder [lindex $argv 0]
set suites [lrange $argv 1 end]
if {[llength $suites] == 0} {
    puts "no test suite named"
    exit 1
}
set passed 0
set failed 0
foreach suite $suites {
    set file [file join $folder $suite.result]
    if {![file exists $file]} {
        puts "suite $suite left no result"
        exit 1
    }
    set handle [open $file r]
    set line [string trim [read $handle]]
    close $handle
    if {![regexp {^(\d+) (\d+)$} $line -> file_passed file_failed]} {
        puts "unreadable result in $file: '$line'"
        exit 1
    }
    incr passed $file_passed
    incr failed $file_failed
}
set summary "$passed passed, $failed failed"
set handle [open [file join $folder summary] w]
puts $handle $summary
close $handle
puts $summary
exit [expr {$failed > 0}]
