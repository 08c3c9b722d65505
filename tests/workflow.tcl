source tests/setup.tcl

set folder [file normalize build/tests/workflow]
file delete -force $folder
file mkdir $folder
set root [pwd]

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

# A suite's own target fails when one of its tests fails. Each patch plants a
# wrong expectation in a copy, and make takes the built inputs as they are.
proc planted_miss {name patch target inputs} {
    global folder
    set copy $folder/$name
    file mkdir $copy
    foreach item {Makefile mk tests layout scripts} {
        file copy $item $copy
    }
    foreach input $inputs {
        file mkdir [file dirname $copy/$input]
        file copy $input $copy/$input
    }
    if {[catch {exec patch -s -d $copy -p1 < $patch} output]} {
        error "$patch does not apply: $output"
    }
    set old {}
    foreach input $inputs {
        if {[file isfile $input]} {
            lappend old -o $input
        }
    }
    run {exec make -C $copy {*}$old $target 2>@1}
}

test suite_coupling_miss {make coupling fails when a coupling test fails} -body {
    lassign [planted_miss coupling_miss tests/cases/suite_coupling_miss.patch coupling \
        {build/extracted/input_pair.spice build/extracted/fold_mirror.spice build/extracted/load_mirror.spice}] \
        status output
    list $status [regexp {==== coupling-inside .* FAILED} $output]
} -result {1 1}

test suite_layout_check_miss {make layout-check-tests fails when a layout check case misses} -body {
    set inputs [list build/xschem {*}[glob build/gds/*.gds]]
    lassign [planted_miss layout_check_miss tests/cases/suite_layout_check_miss.patch layout-check-tests $inputs] \
        status output
    list $status [regexp {layout check case ring_closed \(magic\) missed: expected fail, got pass} $output]
} -result {1 1}

# The example is the README's first tcl block, saved in the root of a copy of
# the layout sources and run there by its first sh block.
proc readme_example {name {change {}} {environment {}}} {
    global folder
    set text [read_file README.md]
    if {![regexp {```tcl\n(.*?)```} $text -> script] || ![regexp {```sh\n(.*?)```} $text -> commands]} {
        error "README has no tcl example and commands to run it"
    }
    foreach {from to} $change {
        if {[string first $from $script] < 0} {
            error "the README's example holds no '$from'"
        }
        set script [string map [list $from $to] $script]
    }
    set copy $folder/$name
    file mkdir $copy
    file copy layout $copy
    write_file $copy/my_pair.tcl $script
    write_file $copy/run.sh $commands
    set here [pwd]
    cd $copy
    set result [run {exec {*}$environment bash run.sh 2>@1}]
    cd $here
    return $result
}

test readme_example {the README's primitive example draws a cell that passes the layout check} -body {
    lassign [readme_example example] status output
    set gds $folder/example/build/example/my_pair.gds
    if {![file exists $gds]} {
        error "the example wrote no GDS:\n$output"
    }
    lassign [run {exec python3 scripts/check_layout.py $gds 2>@1}] check_status check
    list $status [regexp {my_pair ports: drain_a drain_b gate_a gate_b source} $output] $check_status \
        [string match "*layout check: pass my_pair (pair)*" $check]
} -result {0 1 0 1}

test readme_example_refused {the example with a finger count of 7 exits non-zero and says why} -body {
    lassign [readme_example refused {"fingers 8" "fingers 7"}] status output
    list $status [string match "*my_pair: finger count '7' must be a positive multiple of 4*" $output] \
        [file exists $folder/refused/build/example/my_pair.gds]
} -result {1 1 0}

test readme_example_no_kit {the example with PDK_ROOT on a folder without the kit exits non-zero} -body {
    file mkdir $folder/nokit
    lassign [readme_example no_kit {} [list env PDK_ROOT=$folder/nokit HOME=$folder/nokit]] status output
    list $status [file exists $folder/no_kit/build/example/my_pair.gds]
} -result {1 0}

finish workflow
