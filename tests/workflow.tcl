source tests/setup.tcl

set folder [file normalize build/tests/workflow]
file delete -force $folder
file mkdir $folder
set root [pwd]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc run {script} {
    set status [catch {uplevel 1 $script} output]
    return [list $status $output]
}

# A copy of the netlist rule with one schematic cut short and one emptied.
proc schematic_case {name text} {
    global folder root
    set copy $folder/$name
    file mkdir $copy/mk $copy/xschem
    file copy -force $root/mk/xschem.mk $copy/mk
    write_file $copy/xschem/input_pair.sch $text
    file copy -force $root/xschem/input_pair.sym $copy/xschem
    lassign [run {exec make -C $copy -f mk/xschem.mk build/xschem/input_pair.spice 2>@1}] status output
    list $status [regexp {xschem/input_pair.sch: xschem failed with status \d+} $output] \
        [file exists $copy/build/xschem/input_pair.spice]
}

test schematic_truncated {a truncated schematic is named with xschem's output} -body {
    schematic_case truncated [string range [read_file xschem/input_pair.sch] 0 299]
} -result {1 1 0}

test schematic_empty {an empty schematic is named with xschem's output} -body {
    schematic_case empty ""
} -result {1 1 0}

# .ci/run runs against stand-ins for every tool, with a make that stops at
# once, so only the script's own handling of the summary is under test.
test ci_stale_summary {a stopped build prints no earlier run's counts} -body {
    set copy $folder/ci
    file mkdir $copy/.ci $copy/build/tests $copy/stand_ins $copy/kit/sky130A $copy/home
    file copy -force .ci/run $copy/.ci/run
    write_file $copy/build/tests/summary "162 passed, 0 failed\n"
    foreach tool {apt-get magic netgen xschem ngspice klayout signoff python3} {
        write_file $copy/stand_ins/$tool "#!/bin/sh\nexit 0\n"
        file attributes $copy/stand_ins/$tool -permissions 0755
    }
    write_file $copy/stand_ins/make "#!/bin/sh\necho 'make: stopped early'\nexit 2\n"
    file attributes $copy/stand_ins/make -permissions 0755
    set environment [list env PATH=$copy/stand_ins:$::env(PATH) HOME=$copy/home PDK_ROOT=$copy/kit]
    lassign [run {exec {*}$environment bash $copy/.ci/run 2>@1}] status output
    list $status [string match "*162 passed*" $output] [string match "*0 passed, 1 failed*" $output]
} -result {1 0 1}

# The example is the first tcl block of the README, run as the README says.
test readme_example {the README's primitive example draws a cell that passes the layout check} -body {
    if {![regexp {```tcl\n(.*?)```} [read_file README.md] -> script]} {
        error "README has no tcl example"
    }
    write_file $folder/my_pair.tcl $script
    file delete -force build/example
    set rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    lassign [run {exec magic -dnull -noconsole -rcfile $rcfile $folder/my_pair.tcl 2>@1}] status output
    if {![file exists build/example/my_pair.gds]} {
        error "the example wrote no GDS:\n$output"
    }
    lassign [run {exec python3 scripts/check_layout.py build/example/my_pair.gds 2>@1}] check_status check
    list $status [regexp {my_pair ports: drain_a drain_b gate_a gate_b source} $output] $check_status \
        [string match "*layout check: pass my_pair (pair)*" $check]
} -result {0 1 0 1}

finish workflow
