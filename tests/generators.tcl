source tests/setup.tcl
load_generators

test diffpair-narrow {a finger under the kit minimum width} {
    refusal {column::diffpair pair_narrow {type p w 0.41 l 1 fingers 4 rows 1}}
} {finger width 0.41 um is under the kit minimum of 0.42 um}

test diffpair-short {a length under the kit minimum} {
    refusal {column::diffpair pair_short {type n w 1 l 0.49 fingers 4 rows 1}}
} {length 0.49 um is under the kit minimum of 0.5 um}

test diffpair-odd {an odd finger count} {
    refusal {column::diffpair pair_odd {type p w 1 l 1 fingers 5 rows 1}}
} {finger count '5' must be a positive multiple of 2 for an ABBA centroid in 1 rows}

test diffpair-rows {a finger count that does not split over the rows} {
    refusal {column::diffpair pair_rows {type p w 1 l 1 fingers 6 rows 2}}
} {finger count '6' must be a positive multiple of 4 for an ABBA centroid in 2 rows}

test diffpair-type {an unknown device type} {
    refusal {column::diffpair pair_type {type x w 1 l 1 fingers 4 rows 1}}
} {unknown device type 'x': use n or p}

test diffpair-key {an unknown parameter} {
    refusal {column::diffpair pair_key {type p w 1 l 1 finger 4}}
} {diffpair has no parameter 'finger'}

test mirror-narrow {a mirror finger under the kit minimum width} {
    refusal {column::mirror mirror_narrow {type n w 0.4 l 1 nf 2 ratio {1 2}}}
} {finger width 0.4 um is under the kit minimum of 0.42 um}

test mirror-cascode-short {a cascode length under the kit minimum} {
    refusal {column::mirror mirror_cascode {type n w 1 l 1 cascode_l 0.3 nf 2 ratio {1 2}}}
} {length 0.3 um is under the kit minimum of 0.5 um}

test mirror-odd {two odd unit counts draw, their odd units side by side in the middle} {
    dict exists [column::mirror mirror_odd {type p w 4 l 1 nf 2 ratio {1 3}}] cell
} {1}

test mirror-sources {a source name for each device} {
    refusal {column::mirror mirror_sources {type n w 4 l 1 nf 1 ratio {1 2 2} outputs {out_a out_b} cascode_rows 0 sources {source_ref source_a}}}
} {2 source names for 3 devices}

test mirror-cascode-rows {a negative cascode row count} {
    refusal {column::mirror mirror_cascode_rows {type n w 4 l 1 nf 1 ratio {1 2} cascode_rows -1}}
} {row count '-1' is not a positive integer}

test mirror-plain {without cascodes the reference is a diode and each device has its own source} {
    set drawn [column::mirror mirror_plain {type n w 8 l 1 nf 1 ratio {1 2 2} outputs {out_a out_b} \
        cascode_rows 0 sources {source_ref source_a source_b}}]
    lsort [dict keys [dict get $drawn ports]]
} {in out_a out_b source_a source_b source_ref}

test mirror-ratio {a ratio that is not an integer} {
    refusal {column::mirror mirror_ratio {type n w 1 l 1 nf 2 ratio {1 2.5}}}
} {ratio entry '2.5' is not a positive integer}

test mirror-outputs {output names that do not match the ratio} {
    refusal {column::mirror mirror_outputs {type n w 1 l 1 nf 2 ratio {1 2 2} outputs {out}}}
} {1 output names for 2 outputs}

test mirror-type {an unknown device type} {
    refusal {column::mirror mirror_type {type q w 1 l 1 nf 2 ratio {1 2}}}
} {unknown device type 'q': use n or p}

test ring-empty {a ring around an empty box} {
    refusal {column::nwell_ring ring_empty 0 0 0 5}
} {ring box 0 0 0 5 is empty}

test ring-thin {a ring too thin for a tap contact} {
    refusal {column::ptap_ring ring_thin 0 0 5 5 0.2}
} {ring width 0.2 um is under the 0.29 um that a tap contact needs}

test centroid-even {even counts mirror about the centre} {
    column::centroid_order {2 2}
} {0 1 1 0}

test centroid-odd-first {the odd count sits in the middle} {
    column::centroid_order {1 4 4}
} {1 2 1 2 0 2 1 2 1}

test centroid-odd-last {the odd count sits in the middle in the other order} {
    column::centroid_order {4 4 1}
} {0 1 0 1 2 1 0 1 0}

test centroid-odd-pair {a pair of equal odd counts ends the middle and swaps on the right} {
    column::centroid_order {1 3 3}
} {1 2 1 0 2 1 2}

test centroid-odd-pair-reversed {the same with the pair first} {
    column::centroid_order {3 3 1}
} {0 1 0 2 1 0 1}

test centroid-odd-equal {two equal odd counts alone alternate} {
    column::centroid_order {3 3}
} {0 1 0 1 0 1}

test centroid-odd-three {three equal odd counts have no one pair and stay a palindrome} {
    column::centroid_order {1 2 1 1}
} {1 0 2 3 1}

test centroid-unequal {unequal counts interleave evenly} {
    column::centroid_order {2 6}
} {1 0 1 1 1 1 0 1}

test netlist-missing {a missing netlist} {
    refusal {column::read_netlist tests/cases/no_such_netlist.spice}
} {netlist tests/cases/no_such_netlist.spice is missing}

test netlist-garbled {a device line without a width} {
    refusal {column::read_netlist tests/cases/garbled_netlist.spice}
} {device XM1 in tests/cases/garbled_netlist.spice has no numeric w}

test netlist-empty {a netlist without a 5 V device} {
    refusal {column::read_netlist tests/cases/empty_netlist.spice}
} {netlist tests/cases/empty_netlist.spice holds no 5 V device}

test netlist-sizes {sizes and nets of a continued device line} {
    set device [dict get [column::read_netlist tests/cases/pair_netlist.spice] MA]
    list [dict get $device nets] [dict get $device w] [column::finger_width $device] [dict get $device fingers]
} {{drain_a gate_a source body} 320 10.0 32}

test netlist-multiplied {a repeated one-finger device} {
    set device [dict get [column::read_netlist tests/cases/pair_netlist.spice] MB]
    list [column::finger_width $device] [dict get $device fingers]
} {10.0 32}

test netlist-vector {the fingers of a vector instance add up} {
    set device [dict get [column::read_netlist tests/cases/vector_netlist.spice] MA]
    list [column::finger_width $device] [dict get $device fingers]
} {10.0 3}

test netlist-vector-unequal {instances of one vector with unequal widths} {
    refusal {column::read_netlist tests/cases/unequal_vector_netlist.spice}
} {instances of MA in tests/cases/unequal_vector_netlist.spice differ in w}

test netlist-repeated {a device name that is not a vector appears twice} {
    refusal {column::read_netlist tests/cases/repeated_netlist.spice}
} {device MA appears twice in tests/cases/repeated_netlist.spice}

test netlist-bad-count {a device with a fractional m} {
    refusal {column::read_netlist tests/cases/fractional_netlist.spice}
} {device XM1 in tests/cases/fractional_netlist.spice has m=1.5, not a positive integer}

test netlist-fraction {a width that does not divide evenly by the fingers} {
    column::finger_width {w 16 nf 3}
} 5.333333333333333

test diffpair-draws {a valid pair draws and labels its ports} {
    set drawn [column::diffpair pair_valid {type n w 4 l 0.5 fingers 4 rows 1}]
    lsort [dict keys [dict get $drawn ports]]
} {drain_a drain_b gate_a gate_b source}

test mirror-draws {a valid mirror draws and labels its ports} {
    set drawn [column::mirror mirror_valid {type p w 4 l 1 nf 2 ratio {2 2}}]
    lsort [dict keys [dict get $drawn ports]]
} {cascode in mid_out mid_ref out source}

test diffpair-clash-gates {both gates on one net} {
    refusal {column::diffpair pair_clash_gates {type n w 4 l 0.5 fingers 2 gate_b gate_a}}
} {nets gate_a and gate_b are both 'gate_a'}

test diffpair-clash-drain {a drain on the source net} {
    refusal {column::diffpair pair_clash_drain {type n w 4 l 0.5 fingers 2 drain_b source}}
} {nets drain_b and source are both 'source'}

test diffpair-clash-body {the body on the source net} {
    refusal {column::diffpair pair_clash_body {type p w 4 l 0.5 fingers 2 body vdd source vdd}}
} {nets source and body are both 'vdd'}

test diffpair-clash-case {drains whose names differ only in case} {
    refusal {column::diffpair pair_clash_case {type n w 4 l 0.5 fingers 2 drain_a Out drain_b out}}
} {nets drain_a 'Out' and drain_b 'out' differ only in case, and a netlist takes them as one}

test diffpair-net-empty {an empty drain name} {
    refusal {column::diffpair pair_net_empty {type n w 4 l 0.5 fingers 2 drain_a {}}}
} {net name for drain_a is empty}

test diffpair-net-slash {a name that Magic will not label} {
    refusal {column::diffpair pair_net_slash {type n w 4 l 0.5 fingers 2 source tail/a}}
} {net name 'tail/a' for source is not a plain name}

test mirror-clash-outputs {two outputs of one name} {
    refusal {column::mirror mirror_clash_outputs {type n w 4 l 1 nf 2 ratio {1 2 2} outputs {out out}}}
} {nets output 1 and output 2 are both 'out'}

test mirror-clash-input {an output named like the input} {
    refusal {column::mirror mirror_clash_input {type n w 4 l 1 nf 2 ratio {1 2} outputs {in}}}
} {nets in and output 1 are both 'in'}

test mirror-clash-inner {two outputs with one inner net} {
    refusal {column::mirror mirror_clash_inner {type n w 4 l 1 nf 2 ratio {1 2 2} outputs {out_a a}}}
} {nets inner net of output 1 and inner net of output 2 are both 'mid_a'}

test mirror-clash-inner-reference {an output whose inner net is the reference's} {
    refusal {column::mirror mirror_clash_reference {type n w 4 l 1 nf 2 ratio {1 2} outputs {out_ref}}}
} {nets inner net of in and inner net of output 1 are both 'mid_ref'}

test mirror-clash-port-inner {a port named like an inner net} {
    refusal {column::mirror mirror_clash_port {type n w 4 l 1 nf 2 ratio {1 2} cascode mid_out}}
} {nets cascode and inner net of output 1 are both 'mid_out'}

test mirror-clash-body {the body on the source net} {
    refusal {column::mirror mirror_clash_body {type n w 4 l 1 nf 2 ratio {1 2} body source}}
} {nets source and body are both 'source'}

test mirror-clash-case {an output whose name differs from the input's only in case} {
    refusal {column::mirror mirror_clash_case {type n w 4 l 1 nf 2 ratio {1 2} outputs {IN}}}
} {nets in 'in' and output 1 'IN' differ only in case, and a netlist takes them as one}

test mirror-net-empty {an empty input name} {
    refusal {column::mirror mirror_net_empty {type n w 4 l 1 nf 2 ratio {1 2} in {}}}
} {net name for in is empty}

test mirror-net-space {an output name with a space} {
    refusal {column::mirror mirror_net_space {type n w 4 l 1 nf 2 ratio {1 2} outputs {{out 1}}}}
} {net name 'out 1' for output 1 is not a plain name}

# Every size parameter refuses values that are not numbers, a negative value
# and one just past the kit's largest, and draws one at the largest.
set width_reason "the widest finger that the 5 V device models cover"
set length_reason "the longest that the 5 V device models cover"
foreach {generator base parameter what low high past reason} [list \
        diffpair {type n w 4 l 0.5 fingers 2 rows 1} w "finger width" 0.42 1010 1010.005 $width_reason \
        diffpair {type n w 4 l 0.5 fingers 2 rows 1} l length 0.5 20.2 20.205 $length_reason \
        mirror {type n w 4 l 0.5 cascode_l 0.5 nf 1 ratio {1 2}} w "finger width" 0.42 1010 1010.005 $width_reason \
        mirror {type n w 4 l 0.5 cascode_l 0.5 nf 1 ratio {1 2}} l length 0.5 20.2 20.205 $length_reason \
        mirror {type n w 4 l 0.5 cascode_l 0.5 nf 1 ratio {1 2}} cascode_l length 0.5 20.2 20.205 $length_reason] {
    foreach {case value message} [list \
            huge 1e9 "$what 1e9 um is over the kit maximum of $high um, $reason" \
            infinite inf "$what 'inf' is not a number of um" \
            nan nan "$what 'nan' is not a number of um" \
            word one "$what 'one' is not a number of um" \
            hexadecimal 0x10 "$what '0x10' is not a number of um" \
            empty {} "$what '' is not a number of um" \
            negative -1 "$what -1 um is under the kit minimum of $low um" \
            past $past "$what $past um is over the kit maximum of $high um, $reason"] {
        set cell ${generator}_${parameter}_$case
        test $generator-$parameter-$case "$parameter of '$value'" \
            [list refusal [list column::$generator $cell [dict replace $base $parameter $value]]] $message
    }
    set cell ${generator}_${parameter}_largest
    set request [list column::$generator $cell [dict replace $base $parameter $high]]
    test $generator-$parameter-largest "the largest $parameter draws" "dict get \[$request\] cell" $cell
}

test diffpair-rows-past {one row more than the limit} {
    refusal {column::diffpair pair_rows_past {type n w 4 l 0.5 fingers 202 rows 101}}
} {row count 101 is over the limit of 100, which keeps the cell well inside Magic's coordinates}

test diffpair-rows-word {a row count that is not a number} {
    refusal {column::diffpair pair_rows_word {type n w 4 l 0.5 fingers 4 rows two}}
} {row count 'two' is not a positive integer}

test diffpair-rows-largest {the largest row count draws} {
    dict get [column::diffpair pair_rows_largest {type n w 4 l 0.5 fingers 200 rows 100}] cell
} pair_rows_largest

test diffpair-fingers-past {one finger more than the limit} {
    refusal {column::diffpair pair_fingers_past {type n w 4 l 0.5 fingers 1001 rows 1}}
} {finger count 1001 is over the limit of 1000, which keeps the cell well inside Magic's coordinates}

test diffpair-fingers-octal {a finger count with a leading zero, which Tcl reads as octal} {
    refusal {column::diffpair pair_fingers_octal {type n w 4 l 0.5 fingers 010 rows 1}}
} {finger count '010' is not a positive integer}

test diffpair-fingers-largest {the largest finger count draws} {
    dict get [column::diffpair pair_fingers_largest {type n w 4 l 0.5 fingers 1000 rows 1}] cell
} pair_fingers_largest

test mirror-fingers-past {a unit of one finger more than the limit} {
    refusal {column::mirror mirror_fingers_past {type n w 4 l 0.5 nf 1001 ratio {1 2}}}
} {finger count 1001 is over the limit of 1000, which keeps the cell well inside Magic's coordinates}

test mirror-fingers-huge {a unit finger count far past the limit} {
    refusal {column::mirror mirror_fingers_huge {type n w 4 l 0.5 nf 1000000000 ratio {1 2}}}
} {finger count 1000000000 is over the limit of 1000, which keeps the cell well inside Magic's coordinates}

test mirror-units-past {a ratio of one unit more than the limit} {
    refusal {column::mirror mirror_units_past {type n w 4 l 0.5 nf 1 ratio {33 32}}}
} {ratio '33 32' holds 65 units, over the limit of 64, which keeps the cell well inside Magic's coordinates}

test mirror-units-huge {a ratio far past the limit} {
    refusal {column::mirror mirror_units_huge {type n w 4 l 0.5 nf 1 ratio {1 1000000000}}}
} {ratio '1 1000000000' holds 1000000001 units, over the limit of 64, which keeps the cell well inside Magic's coordinates}

test mirror-units-largest {a ratio at the unit limit draws} {
    dict get [column::mirror mirror_units_largest {type n w 4 l 0.5 nf 1 ratio {32 32}}] cell
} mirror_units_largest

# The ring's box and width are refused when they are not numbers or would
# carry the cell out of reach, and drawn at the limit.
set reach "a limit that keeps the cell well inside Magic's coordinates"
foreach {case arguments message} [list \
        huge {0 0 1e9 5} "ring x2 1e9 um is farther than 1000000 um from the origin, $reach" \
        infinite {0 inf 5 5} "ring y1 'inf' is not a number of um" \
        nan {nan 0 5 5} "ring x1 'nan' is not a number of um" \
        word {0 0 5 5 one} "ring width 'one' is not a number of um" \
        empty {0 0 5 {}} "ring y2 '' is not a number of um" \
        past {-1000000.005 0 5 5} "ring x1 -1000000.005 um is farther than 1000000 um from the origin, $reach" \
        width-past {0 0 5 5 1000000.005} "ring width 1000000.005 um is farther than 1000000 um from the origin, $reach" \
        negative {0 0 5 5 -1} "ring width -1 um is under the 0.29 um that a tap contact needs"] {
    foreach generator {nwell_ring ptap_ring} {
        test $generator-$case "a ring of $arguments" \
            [list refusal [list column::$generator ${generator}_$case {*}$arguments]] $message
    }
}

test nwell_ring-largest {a ring at the limit of the box and width draws} {
    dict get [column::nwell_ring nwell_ring_largest -1000000 0 1000000 5 1000000] cell
} nwell_ring_largest

test ptap_ring-largest {a ring at the limit of the box draws} {
    dict get [column::ptap_ring ptap_ring_largest -1000000 -1000000 1000000 1000000] cell
} ptap_ring_largest

# Smallest and largest finger width and length that the model bins of a
# device cover, in um.
proc model_bins {model} {
    set path $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -indices "\n\\.subckt\\s+$model\\s" $text found]} {
        error "$path has no subcircuit $model"
    }
    set end [string first "\n.ends" $text [lindex $found 1]]
    set body [string range $text [lindex $found 1] $end]
    set limits {}
    foreach {size key pick} {w wmin min w wmax max l lmin min l lmax max} {
        set values {}
        foreach {match value} [regexp -all -inline "\\m$key\\s*=\\s*(\\S+)" $body] {
            lappend values [expr {$value * 1e6}]
        }
        if {[llength $values] == 0} {
            error "$model has no $key in $path"
        }
        dict set limits $size $pick [format %g [tcl::mathfunc::$pick {*}$values]]
    }
    return $limits
}

foreach model {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5} {
    test kit-bins-$model "the model bins of $model" [list model_bins $model] {w {min 0.42 max 1010} l {min 0.5 max 20.2}}
}

test kit-limits {the generators take their size limits from the model bins} {
    list $column::kit_min $column::kit_max
} {{w 0.42 l 0.5} {w 1010 l 20.2}}

test kit-bins-missing {a model that the kit does not have} {
    refusal {model_bins sky130_fd_pr__nfet_nokit}
} "$env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice has no subcircuit sky130_fd_pr__nfet_nokit"

test mirror-rows-even {an odd unit count has no point-symmetric split over an even row count} {
    refusal {column::mirror mirror_rows_even {type n w 4 l 1 nf 1 ratio {1 2 2} outputs {out_a out_b} rows 2}}
} {5 units cannot be split symmetrically over 2 rows}

test mirror-rows-many {one row more than there are units} {
    refusal {column::mirror mirror_rows_many {type n w 4 l 1 nf 1 ratio {1 2} rows 4}}
} {3 units cannot fill 4 rows}

test mirror-rows-count {a row count that is not an integer} {
    refusal {column::mirror mirror_rows_count {type n w 4 l 1 nf 1 ratio {1 2} cascode_rows 1.5}}
} {row count '1.5' is not a positive integer}

test split-rows-all {as many rows as units gives one unit a row} {
    column::split_rows {0 1 0} 3
} {0 1 0}

test split-rows-extra {the units left over go to the outer rows, and each piece is its partner reversed} {
    column::split_rows [column::centroid_order {4 4}] 3
} {{0 1 0} {1 1} {0 1 0}}

test split-rows-sizes {34 units over five rows} {
    lmap piece [column::split_rows [column::centroid_order {2 16 16}] 5] {llength $piece}
} {7 7 6 7 7}

test split-rows-point-symmetric {every piece of a palindrome equals its partner reversed} {
    set pieces [column::split_rows [column::centroid_order {2 16 16}] 5]
    set broken {}
    for {set k 0} {$k < 5} {incr k} {
        if {[lindex $pieces $k] ne [lreverse [lindex $pieces [expr {4 - $k}]]]} {
            lappend broken $k
        }
    }
    set broken
} {}

test mirror-rows-draws {a mirror in three rows with a cascode row draws and labels its ports} {
    set drawn [column::mirror mirror_rows_valid {type n w 6 l 1 nf 1 ratio {1 4 4} rows 3 outputs {out_a out_b}}]
    lsort [dict keys [dict get $drawn ports]]
} {cascode in mid_a mid_b mid_ref out_a out_b source}

test parameters-odd {a parameter list that is not name and value pairs is refused} {
    refusal {column::diffpair odd_parameters {type n w}}
} {diffpair parameters 'type n w' are not pairs of name and value}

# A ring of the default 0.6 um around a 5 um by 3 um box. Tap, local
# interconnect and metal 1 cover the frame, and the n-well reaches 0.5 um past
# it. The tap contacts and the mcons run along the middle of each side in
# strips 0.17 um wide that stop 0.2 um short of the box's corners. Magic keeps
# a contact in place of the layers that it joins, so those layers leave out
# the strips.
set frame [expr {(5 + 2 * 0.6) * (3 + 2 * 0.6) - 5 * 3}]
set strips [expr {2 * 0.17 * ((5 - 2 * 0.2) + (3 - 2 * 0.2))}]
test ring-painted-area {an n-well ring paints its frame and contact strips on each layer} {
    column::nwell_ring ring_painted 0 0 5 3
    painted_areas ring_painted
} [area_list [dict create nwell [expr {(5 + 2 * 0.6 + 2 * 0.5) * (3 + 2 * 0.6 + 2 * 0.5)}] \
    mvnsubdiff [expr {$frame - $strips}] mvnsubdiffcont $strips \
    locali [expr {$frame - $strips}] viali $strips metal1 [expr {$frame - $strips}]]]

# The ring's area test runs alone in a copy of the generators whose
# column::rect paints nothing, and must fail there.
test ring-painted-area-planted {the ring's area test fails when column::rect paints nothing} {
    set copy [file normalize build/tests/rect_paints_nothing]
    file delete -force $copy
    file mkdir $copy/tests $copy/build/tests
    file copy layout $copy
    file copy tests/setup.tcl tests/generators.tcl $copy/tests
    if {[catch {exec patch -s -d $copy -p1 < tests/cases/rect_paints_nothing.patch} output]} {
        error "tests/cases/rect_paints_nothing.patch does not apply: $output"
    }
    set handle [open $copy/area_test.tcl w]
    puts $handle "package require tcltest"
    puts $handle "tcltest::configure -match ring-painted-area"
    puts $handle "source tests/generators.tcl"
    close $handle
    set rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    set here [pwd]
    cd $copy
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile area_test.tcl 2>@1} output]
    cd $here
    set handle [open $copy/build/tests/generators.result r]
    set counts [string trim [read $handle]]
    close $handle
    list $status $counts [regexp -line {^==== ring-painted-area .* FAILED$} $output]
} {1 {0 1} 1}

finish generators
quit -noprompt
