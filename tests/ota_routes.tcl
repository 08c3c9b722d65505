source tests/setup.tcl

set folder build/tests/ota_routes
file delete -force $folder
file mkdir $folder

namespace eval routes {
    # the tt corner, where the live run is compared
    variable run tt_vdd_3.3
    variable kelvin 300.15
    variable boltzmann 1.380649e-23
    variable load 7e-12
    # Thermal factors of the pair (pfet_g5v0d10v5, L 1 um, 0.16 uA/um) and
    # of the sinks (nfet_g5v0d10v5, L 4 um, 0.42 uA/um), from the sizing
    # study's device table at tt and 27 C.
    variable pair_gamma 0.51
    variable sink_gamma 1.52
    variable tolerances {ugf 0.3 slew 0.2 noise 0.25 resistors 0.3}
}

# Each line "name = number" of an ngspice log is a figure. A line of that
# shape whose value is no number is an error, never a skipped figure. Tcl
# reads nan and inf as numbers, so they are refused by name.
proc routes::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s+=\s+(\S+)} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "unparsed figure line '[string trim $line]'"
        }
        dict set found $name $value
    }
    return $found
}

proc routes::figure {found name where} {
    if {![dict exists $found $name]} {
        error "$where printed no $name"
    }
    set value [dict get $found $name]
    if {$value <= 0} {
        error "$where printed $name = $value, which is not a positive number"
    }
    return $value
}

proc routes::case {name} {
    return [figures [read_file tests/cases/$name]]
}

# The bench runs exactly as signoff runs it, on the schematic so that its
# devices keep their names. signoff sim exits non-zero when a row is missed,
# so its status is not read, and a run that broke leaves no figures.
proc routes::live_bench {root} {
    variable run
    set folder [file normalize [file join $root build/signoff/column.sim.ota/spec/ota $run]]
    file delete $folder/run.log
    set here [pwd]
    cd $root
    catch {exec signoff sim signoff/column.toml ota --schematic --corner tt --at vdd=3.3 2>@1} output
    cd $here
    if {[catch {figures [read_file $folder/run.log]} found]} {
        error "signoff sim ota left no figures: $found\n$output"
    }
    return [list $folder $found]
}

# ngspice cannot probe an instance name with brackets, so the probe run's
# netlist and the device paths both write them as underscores.
proc routes::plain_name {name} {
    return [string map {[ _ ] _} $name]
}

proc routes::plain_names {netlist} {
    set lines {}
    foreach line [split $netlist \n] {
        if {[regexp {^(\s*)([xX]\S*)(.*)$} $line -> space name rest]} {
            set line $space[plain_name $name]$rest
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Every MOSFET and res_xhigh_po below the subcircuit ota, with its path of
# instance names and its nets named as in ota. A net inside a lower cell
# carries the path of its instance.
proc routes::devices {netlist} {
    set cells [dict create]
    set cell ""
    foreach line [split [regsub -all {\n\+} $netlist " "] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        switch -glob -- [lindex $words 0] {
            .subckt {
                set cell [lindex $words 1]
                dict set cells $cell [dict create ports [lsearch -all -inline -not [lrange $words 2 end] *=*] lines {}]
            }
            .ends {
                set cell ""
            }
            x* {
                if {$cell ne ""} {
                    dict with cells $cell {
                        lappend lines [lsearch -all -inline -not $words *=*]
                    }
                }
            }
        }
    }
    if {![dict exists $cells ota]} {
        error "the netlist defines no subcircuit ota"
    }
    set found {}
    walk $cells ota {} {} found
    return $found
}

proc routes::walk {cells cell path nets found_name} {
    upvar 1 $found_name found
    set ports [dict get $cells $cell ports]
    foreach words [dict get $cells $cell lines] {
        set where [concat $path [plain_name [lindex $words 0]]]
        set model [lindex $words end]
        set mapped {}
        foreach node [lrange $words 1 end-1] {
            set index [lsearch -exact $ports $node]
            if {$path eq {}} {
                lappend mapped $node
            } elseif {$index >= 0} {
                lappend mapped [lindex $nets $index]
            } else {
                lappend mapped [join [concat $path $node] .]
            }
        }
        if {[regexp {^sky130_fd_pr__([np])fet_g5v0d10v5$} $model -> type]} {
            if {[llength $mapped] != 4} {
                error "[join $where .] has [llength $mapped] terminals"
            }
            lassign $mapped drain gate source
            lappend found [dict create type $type path [join $where .] model $model \
                drain $drain gate $gate source $source]
        } elseif {$model eq "sky130_fd_pr__res_xhigh_po"} {
            lappend found [dict create type r path [join $where .] model $model ends [lsort [lrange $mapped 0 1]]]
        } elseif {[dict exists $cells $model]} {
            walk $cells $model $where $mapped found
        }
    }
}

proc routes::select {devices type key value {other {}} {other_value {}}} {
    set chosen {}
    foreach device $devices {
        if {[dict get $device type] eq $type && [dict get $device $key] eq $value
                && ($other eq {} || [dict get $device $other] eq $other_value)} {
            lappend chosen $device
        }
    }
    if {[llength $chosen] == 0} {
        set also [expr {$other eq {} ? {} : " and $other $other_value"}]
        error "no ${type}fet with $key $value$also in ota"
    }
    return $chosen
}

# the res_xhigh_po units from a net to vss
proc routes::resistor_count {devices net} {
    set count 0
    foreach device $devices {
        if {[dict get $device type] eq "r" && [dict get $device ends] eq [lsort [list $net vss]]} {
            incr count
        }
    }
    if {$count == 0} {
        error "no res_xhigh_po from $net to vss in ota"
    }
    return $count
}

# ngspice gives a pfet's drain current a positive sign too, so currents are
# summed as magnitudes.
proc routes::sum_lines {name devices parameter} {
    set lines [list "let $name = 0"]
    foreach device $devices {
        set probe "@m.xdut.[dict get $device path].m[dict get $device model]\[$parameter\]"
        if {$parameter eq "id"} {
            set probe "abs($probe)"
        }
        lappend lines "let $name = $name + 1e6 * $probe"
    }
    return $lines
}

# The run's own deck and netlist with the analyses replaced by those that
# the routes need: the currents in unity feedback at VREF, where the supply
# current shows that the operating point is the bench's, then the gm at
# 1.5 V and the white noise there with every companion source off.
proc routes::probe_deck {run devices} {
    set deck [read_file $run/run.sp]
    set cells [plain_names [read_file $run/cells.spice]]
    set companions [regexp -all -inline -line -nocase {^xcompanion\w*} $deck]
    if {[llength $companions] == 0} {
        error "$run/run.sp has no companion sources"
    }
    set lines [list .control "set num_threads=1" op "let supply_ua = -1e6 * i(vsupply)"]
    lappend lines {*}[sum_lines tail_ua [select $devices p drain tail] id]
    foreach side {a b} {
        lappend lines {*}[sum_lines sink_${side}_ua [select $devices n drain fold_$side source sink_$side] id]
    }
    lappend lines "print supply_ua tail_ua sink_a_ua sink_b_ua" "alter vlevel dc = 1.5" op
    foreach side {a b} {
        set sinks [select $devices n drain fold_$side source sink_$side]
        lappend lines {*}[sum_lines pair_${side}_us [select $devices p source tail drain fold_$side] gm]
        lappend lines {*}[sum_lines sink_${side}_us $sinks gm]
        lappend lines {*}[sum_lines sink_${side}_body_us $sinks gmbs]
        lappend lines "print pair_${side}_us sink_${side}_us sink_${side}_body_us"
    }
    foreach companion $companions {
        lappend lines "alter @g.[string tolower $companion].gcompanion\[gain\] = 0"
    }
    lappend lines "noise v(out) vdrive dec 10 1e5 1e7" "setplot previous" \
        "let noise_without_companions_nv = 1e9 * vecmin(inoise_spectrum)" \
        "print noise_without_companions_nv" .endc
    if {![regsub {(?s)\n\.control\n.*\n\.endc\n} $deck "\n[join $lines \n]\n" deck]} {
        error "$run/run.sp has no control section"
    }
    return [list $deck $cells]
}

proc routes::operating_point {root run devices} {
    global folder
    lassign [probe_deck $run $devices] deck cells
    set here [file normalize $folder]
    write_file $here/cells.spice $cells
    write_file $here/probe.sp [string map [list ".include cells.spice" ".include $here/cells.spice"] $deck]
    set start [file normalize [file join $root build/signoff/column.sim.ota/spice]]
    if {![file exists $start/.spiceinit]} {
        error "no ngspice start-up file of signoff at $start"
    }
    set ::env(SPICE_USERINIT_DIR) $start
    if {[catch {exec ngspice -b $here/probe.sp 2>@1} output] || [regexp -line {^(Error|error:)} $output]} {
        error "the probe run failed:\n$output"
    }
    return [figures $output]
}

proc routes::same_point {bench point} {
    set bench_current [figure $bench supply_ua "the ota bench"]
    set probe_current [figure $point supply_ua "the probe run"]
    if {abs($bench_current - $probe_current) > 1e-4 * $bench_current} {
        error "the probe run draws $probe_current uA against the bench's $bench_current uA, so it is not at the bench's operating point"
    }
}

# The load and the OTA's own output capacitance, which the bench measures
# at 1 MHz. At tt the latter is 4.0 pF, nearly all of it the compensation
# capacitor.
proc routes::capacitance {bench} {
    variable load
    return [expr {$load + 1e-12 * [figure $bench own_output_pf "the ota bench"]}]
}

proc routes::pair_gm {point} {
    return [expr {0.5e-6 * ([figure $point pair_a_us "the probe run"] + [figure $point pair_b_us "the probe run"])}]
}

# gm of one side of the pair over the output capacitance, in MHz
proc routes::ugf {bench point} {
    return [expr {[pair_gm $point] / (2 * acos(-1) * [capacitance $bench]) / 1e6}]
}

# A fully steered pair leaves one sink's current to the output, less what
# the other sink draws beyond the tail. Here the sinks carry less than the
# tail, so they set both slew rates. Returns V/us up and down.
proc routes::slew {bench point} {
    set tail [figure $point tail_ua "the probe run"]
    set a [figure $point sink_a_ua "the probe run"]
    set b [figure $point sink_b_ua "the probe run"]
    set farads [capacitance $bench]
    return [list [expr {1e-12 * ($a - max(0.0, $b - $tail)) / $farads}] \
        [expr {1e-12 * ($b - max(0.0, $a - $tail)) / $farads}]]
}

# Input-referred white density in nV/rtHz of the pair and of each
# degenerated sink with its res_xhigh_po units in parallel, or of those
# units alone. A sink passes its drain noise and its resistors' 4kT/R to
# the folding node through its degeneration, with gm and gmbs both acting
# on its source. The bias resistors reach both folding nodes alike, which
# the mirror cancels, so they are left out.
proc routes::noise {bench point units {parts {devices resistors}}} {
    variable kelvin
    variable boltzmann
    variable pair_gamma
    variable sink_gamma
    set pair [pair_gm $point]
    set ohms [expr {1e3 * [figure $bench degeneration_kohm "the ota bench"]}]
    set sum [expr {"devices" in $parts ? 2 * $pair_gamma * $pair : 0.0}]
    foreach side {a b} {
        set gm [expr {1e-6 * [figure $point sink_${side}_us "the probe run"]}]
        set source [expr {$gm + 1e-6 * [figure $point sink_${side}_body_us "the probe run"]}]
        set resistance [expr {$ohms / [dict get $units $side]}]
        set drain [expr {"devices" in $parts ? $sink_gamma * $gm : 0.0}]
        set resistor [expr {"resistors" in $parts ? $source ** 2 * $resistance : 0.0}]
        set sum [expr {$sum + ($drain + $resistor) / (1 + $source * $resistance) ** 2}]
    }
    return [expr {1e9 * sqrt(4 * $boltzmann * $kelvin * $sum) / $pair}]
}

# the bench's density less the probe run's without companions, in nV/rtHz
proc routes::companion_noise {bench point} {
    set with [figure $bench noise_nv "the ota bench"]
    set without [figure $point noise_without_companions_nv "the probe run"]
    return [expr {$with > $without ? sqrt($with ** 2 - $without ** 2) : 0.0}]
}

# agreement within a ratio of 1 + tolerance either way
proc routes::compare {what bench second tolerance} {
    foreach value [list $bench $second] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$what: '$value' is not a positive number"
        }
    }
    if {$bench > $second * (1 + $tolerance) || $bench < $second / (1 + $tolerance)} {
        return "$what: bench $bench against [format %.4g $second] by the second route, beyond a ratio of [expr {1 + $tolerance}]"
    }
    return ""
}

proc routes::check_ugf {bench point} {
    variable tolerances
    return [compare ugf_mhz [figure $bench ugf_mhz "the ota bench"] [ugf $bench $point] [dict get $tolerances ugf]]
}

proc routes::check_slew {bench point} {
    variable tolerances
    lassign [slew $bench $point] up down
    set problems {}
    foreach {name value} [list slew_up_v_us $up slew_down_v_us $down] {
        set problem [compare $name [figure $bench $name "the ota bench"] $value [dict get $tolerances slew]]
        if {$problem ne ""} {
            lappend problems $problem
        }
    }
    return [join $problems \n]
}

proc routes::check_noise {bench point units} {
    variable tolerances
    return [compare noise_nv [figure $bench noise_nv "the ota bench"] [noise $bench $point $units] [dict get $tolerances noise]]
}

# The companions' share of the bench's density against the degeneration
# resistors' term alone, which catches a missing or misscaled companion
# that the whole density would hide.
proc routes::check_resistors {bench point units} {
    variable tolerances
    return [compare resistor_noise [companion_noise $bench $point] [noise $bench $point $units resistors] \
        [dict get $tolerances resistors]]
}

proc routes::check_live {root} {
    lassign [live_bench $root] run bench
    set devices [devices [read_file $run/cells.spice]]
    set point [operating_point $root $run $devices]
    same_point $bench $point
    set units [dict create a [resistor_count $devices sink_a] b [resistor_count $devices sink_b]]
    set problems {}
    foreach problem [list [check_ugf $bench $point] [check_slew $bench $point] \
            [check_noise $bench $point $units] [check_resistors $bench $point $units]] {
        if {$problem ne ""} {
            lappend problems $problem
        }
    }
    return [join $problems \n]
}

proc past {value tolerance side} {
    if {$side eq "high"} {
        return [expr {$value * (1 + $tolerance) * 1.001}]
    }
    return [expr {$value / (1 + $tolerance) / 1.001}]
}

proc near {value tolerance side} {
    if {$side eq "high"} {
        return [expr {$value * (1 + $tolerance) * 0.999}]
    }
    return [expr {$value / (1 + $tolerance) * 1.001}]
}

# The recorded figures are the stand-in OTA's at tt and 3.3 V. A bench
# figure is set where the route lands just inside or just past its ratio.
tcltest::testConstraint cases [expr {![catch {
    set bench [routes::case ota_bench.txt]
    set point [routes::case ota_point.txt]
}]}]
set units {a 13 b 13}

proc edges {check bench point name value tolerance args} {
    lmap side {high low} {
        list [outcome {$check [dict replace $bench $name [near $value $tolerance $side]] $point {*}$args}] \
            [lindex [outcome {$check [dict replace $bench $name [past $value $tolerance $side]] $point {*}$args}] 1]
    }
}

test live {the live ota bench agrees with every second route at tt} -body {
    outcome {routes::check_live .}
} -result pass

test cases_read {the recorded cases are readable} -body {
    tcltest::testConstraint cases
} -result 1

test cases_agree {the recorded run agrees with its routes} -constraints cases -body {
    list [outcome {routes::check_ugf $bench $point}] [outcome {routes::check_slew $bench $point}] \
        [outcome {routes::check_noise $bench $point $units}] [outcome {routes::check_resistors $bench $point $units}]
} -result {pass pass pass pass}

test ugf_edges {unity-gain frequency just inside and just past its tolerance on each side} -constraints cases -body {
    edges routes::check_ugf $bench $point ugf_mhz [routes::ugf $bench $point] [dict get $routes::tolerances ugf]
} -result {{pass ugf_mhz:} {pass ugf_mhz:}}

test ugf_missing {a bench without its output capacitance fails} -constraints cases -body {
    outcome {routes::check_ugf [dict remove $bench own_output_pf] $point}
} -result "error: the ota bench printed no own_output_pf"

test ugf_garbled {a probe run with a garbled pair gm fails} -body {
    outcome {routes::case ota_point_garbled.txt}
} -result "error: unparsed figure line 'pair_a_us = -nan'"

test slew_edges {slew rates just inside and just past their tolerance on each side} -constraints cases -body {
    lassign [routes::slew $bench $point] up down
    set tolerance [dict get $routes::tolerances slew]
    concat [edges routes::check_slew $bench $point slew_up_v_us $up $tolerance] \
        [edges routes::check_slew $bench $point slew_down_v_us $down $tolerance]
} -result {{pass slew_up_v_us:} {pass slew_up_v_us:} {pass slew_down_v_us:} {pass slew_down_v_us:}}

test slew_missing {a probe run without the tail current fails} -constraints cases -body {
    outcome {routes::check_slew $bench [dict remove $point tail_ua]}
} -result "error: the probe run printed no tail_ua"

test slew_negative {a negative sink current fails} -constraints cases -body {
    outcome {routes::check_slew $bench [dict replace $point sink_b_ua -65]}
} -result "error: the probe run printed sink_b_ua = -65, which is not a positive number"

test noise_edges {white noise just inside and just past its tolerance on each side} -constraints cases -body {
    edges routes::check_noise $bench $point noise_nv [routes::noise $bench $point $units] \
        [dict get $routes::tolerances noise] $units
} -result {{pass noise_nv:} {pass noise_nv:}}

test noise_refused {a bench that refused its noise density fails} -body {
    outcome {routes::case ota_bench_refused.txt}
} -result "error: unparsed figure line 'noise_nv = refused, a noise density is NaN or not positive'"

test noise_missing {a bench without its resistor value fails} -constraints cases -body {
    outcome {routes::check_noise [dict remove $bench degeneration_kohm] $point $units}
} -result "error: the ota bench printed no degeneration_kohm"

# The companions' share moves with the bench's density, so each edge sets
# the density that gives the share wanted.
test resistor_edges {the companions' share just inside and just past its tolerance on each side} -constraints cases -body {
    set hand [routes::noise $bench $point $units resistors]
    set without [dict get $point noise_without_companions_nv]
    set tolerance [dict get $routes::tolerances resistors]
    lmap side {high low} {
        lmap share [list [near $hand $tolerance $side] [past $hand $tolerance $side]] {
            set density [expr {sqrt($share ** 2 + $without ** 2)}]
            lindex [outcome {routes::check_resistors [dict replace $bench noise_nv $density] $point $units}] 0
        }
    }
} -result {{pass fail:} {pass fail:}}

test resistor_without_companions {a bench whose companions add nothing fails} -constraints cases -body {
    outcome {routes::check_resistors [dict replace $bench noise_nv [dict get $point noise_without_companions_nv]] $point $units}
} -result "error: resistor_noise: '0.0' is not a positive number"

test resistor_missing {a probe run without the density sans companions fails} -constraints cases -body {
    outcome {routes::check_resistors $bench [dict remove $point noise_without_companions_nv] $units}
} -result "error: the probe run printed no noise_without_companions_nv"

test same_point {a probe run at another operating point fails} -constraints cases -body {
    lrange [outcome {routes::same_point $bench [dict replace $point supply_ua 150]}] 0 7
} -result {error: the probe run draws 150 uA against}

test hierarchy {devices are found through a lower cell, with their brackets replaced} -body {
    set devices [routes::devices [read_file tests/cases/ota_hierarchy.spice]]
    list [lmap device [routes::select $devices p source tail drain fold_a] {dict get $device path}] \
        [lmap device [routes::select $devices n drain fold_b source sink_b] {dict get $device path}] \
        [lmap device [routes::select $devices p drain tail] {dict get $device path}] \
        [routes::resistor_count $devices sink_a] [routes::resistor_count $devices sink_b]
} -result {{xpair.xma_1_ xpair.xma_0_} xsink_b_0_ xtail_0_ 2 1}

test hierarchy_probe_names {the probe netlist writes brackets as the device paths do} -body {
    routes::plain_names "XMA\[1\] d g s b sky130_fd_pr__pfet_g5v0d10v5 L=1\n+ W=10\n  xsink_b\[0\] d g s b model"
} -result "XMA_1_ d g s b sky130_fd_pr__pfet_g5v0d10v5 L=1\n+ W=10\n  xsink_b_0_ d g s b model"

test hierarchy_no_pair {a netlist without a pair on the tail fails} -body {
    set devices [routes::devices [read_file tests/cases/ota_hierarchy.spice]]
    outcome {routes::select $devices p source tail drain fold_c}
} -result "error: no pfet with source tail and drain fold_c in ota"

test hierarchy_no_ota {a netlist without ota fails} -body {
    outcome {routes::devices ".subckt other a b\nXR1 a b vss sky130_fd_pr__res_xhigh_po W=1 L=1\n.ends"}
} -result "error: the netlist defines no subcircuit ota"

test tolerance_ratio {agreement is a ratio either way} -body {
    list [routes::compare x 1.3 1.0 0.3] [routes::compare x [expr {1 / 1.3}] 1.0 0.3] \
        [expr {[routes::compare x 2.0 1.0 0.3] ne ""}] [expr {[routes::compare x 0.5 1.0 0.3] ne ""}]
} -result {{} {} 1 1}

finish ota_routes
