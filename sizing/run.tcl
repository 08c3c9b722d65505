namespace eval sizing {
    variable build build/sizing
    variable jobs 2
    variable supplies {3.0 3.3}
}

# a script's options over their defaults, with the jobs from SIZING_JOBS
proc sizing::options {defaults arguments} {
    set options [dict merge [dict create -jobs [expr {[info exists ::env(SIZING_JOBS)] ? $::env(SIZING_JOBS) : 2}] \
        -build build/sizing -bank $::sizing::bank_netlist] $defaults]
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            puts stderr "unknown option $option; known are [dict keys $options]"
            exit 2
        }
        dict set options $option $value
    }
    variable build [dict get $options -build]
    variable jobs [dict get $options -jobs]
    variable bank_netlist [dict get $options -bank]
    return $options
}

proc sizing::kit_folder {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file exists [file join $folder sky130.lib.spice]]} {
        error "no sky130.lib.spice under $folder"
    }
    return $folder
}

proc sizing::read_file {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc sizing::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# corners of the limits file, each at both supplies
proc sizing::corners {path} {
    set corners {}
    set current {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $current] > 0} {
                lappend corners $current
            }
            set current {}
            if {$line eq {[[corner]]}} {
                set current [dict create res nom cap nom]
            }
            continue
        }
        if {[dict size $current] == 0 || $line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            error "unread corner line '$line' in $path"
        }
        dict set current $key $value
    }
    if {[dict size $current] > 0} {
        lappend corners $current
    }
    if {[llength $corners] == 0} {
        error "no corner in $path"
    }
    foreach corner $corners {
        foreach key {name process temp} {
            if {![dict exists $corner $key]} {
                error "a corner of $path has no $key"
            }
        }
        # ngspice runs a temperature it cannot read at 27 C with only a warning
        foreach key {temp vdd} {
            if {[dict exists $corner $key] && ![number [dict get $corner $key]]} {
                error "corner [dict get $corner name] of $path has $key '[dict get $corner $key]', which is no number"
            }
        }
    }
    return $corners
}

proc sizing::conditions {path} {
    variable supplies
    set conditions {}
    foreach corner [corners $path] {
        foreach vdd $supplies {
            set condition [dict replace $corner vdd $vdd]
            dict set condition corner [dict get $corner name]
            dict set condition name [dict get $corner name]_$vdd
            lappend conditions $condition
        }
    }
    return $conditions
}

proc sizing::condition {conditions name} {
    foreach condition $conditions {
        if {[dict get $condition name] eq $name} {
            return $condition
        }
    }
    error "no condition $name"
}

# The kit's section for the process, with the resistor and capacitor
# parameters of the corner. The section's legacy discrete models (RF
# devices, vpp capacitors, SONOS, SRAM) are left out: no device here uses
# them, and they take about 5 s of each ngspice start.
proc sizing::header {condition} {
    set folder [kit_folder]
    set process [dict get $condition process]
    set lines [split [read_file [file join $folder sky130.lib.spice]] \n]
    set start [lsearch -exact $lines ".lib $process"]
    set end [lsearch -exact $lines ".endl $process"]
    if {$start < 0 || $end < $start} {
        error "sky130.lib.spice has no section $process"
    }
    set header {}
    set swapped 0
    foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            if {[string match corners/* $file] || [string match rescap/* $file]} {
                continue
            }
            foreach kind {res cap} {
                if {[regsub "parameters_${kind}_nom" $file "parameters_${kind}_[dict get $condition $kind]" file]} {
                    incr swapped
                }
            }
            set path [file join $folder $file]
            if {![file exists $path]} {
                error "no model file $path"
            }
            lappend header ".include $path"
        } elseif {[string match .param* $line]} {
            lappend header $line
        }
    }
    if {$swapped != 2} {
        error "section $process names no nominal resistor and capacitor parameters"
    }
    lappend header ".temp [dict get $condition temp]" ".param vdd=[dict get $condition vdd]"
    return [join $header \n]
}

proc sizing::fill {template values} {
    set text [string map $values $template]
    if {[regexp {@[a-z_]+@} $text missing]} {
        error "deck keeps the placeholder $missing"
    }
    return $text
}

proc sizing::deck {name values} {
    variable root
    return [fill [read_file [file join $root decks $name.sp]] $values]
}

# Each deck runs in its own folder, one ngspice thread a run, and its
# control script must end by echoing "sizing run complete".
proc sizing::run_decks {decks} {
    variable build
    variable jobs
    variable waiting
    variable running
    variable failures
    set waiting {}
    set failures {}
    set running 0
    set folders [dict create]
    dict for {name text} $decks {
        set folder [file join $build runs $name]
        file delete -force $folder
        write_file [file join $folder deck.sp] "$text\n"
        dict set folders $name $folder
        lappend waiting $name $folder
    }
    set ::env(OMP_NUM_THREADS) 1
    while {[llength $waiting] > 0 || $running > 0} {
        while {$running < $jobs && [llength $waiting] > 0} {
            lassign $waiting name folder
            set waiting [lrange $waiting 2 end]
            set command [list sh -c "cd '$folder' && exec ngspice -b deck.sp > run.log 2>&1"]
            set channel [open |$command r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list sizing::finished $channel $name]
            incr running
        }
        vwait sizing::running
    }
    if {[llength $failures] > 0} {
        error "ngspice failed in [join $failures {, }]"
    }
    dict for {name folder} $folders {
        set log [read_file [file join $folder run.log]]
        if {![string match "*sizing run complete*" $log]} {
            error "run $name stopped early, see [file join $folder run.log]"
        }
        if {[regexp -line -nocase {^.*\yerror\y.*$} $log line]} {
            error "run $name: [string trim $line]"
        }
    }
    return $folders
}

proc sizing::finished {channel name} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failures $name
    }
    incr running -1
}

# Tcl reads nan, inf and 1e999 as doubles, and none of them is a figure.
proc sizing::number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[string match -nocase *n* $value] || [string match -nocase *i* $value]} {
        return 0
    }
    return [expr {abs($value) < 1e300}]
}

# "name = number" lines of a log
proc sizing::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![number $value]} {
            error "unparsed figure line '[string trim $line]'"
        }
        dict set found $name $value
    }
    return $found
}

proc sizing::figure {found name where} {
    if {![dict exists $found $name]} {
        error "$where printed no $name"
    }
    return [dict get $found $name]
}

# A table written by wrdata with wr_vecnames and wr_singlescale: a line of
# names, then rows of numbers. Returns a list of dicts, one a row.
proc sizing::read_table {path} {
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] < 2} {
        error "table $path has no rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "table $path: row '$line' does not match its names"
        }
        set row [dict create]
        foreach name $names value $values {
            if {![number $value]} {
                error "table $path: '$value' under $name is no number"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}
