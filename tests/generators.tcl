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

test mirror-odd {two odd unit counts have no centroid in one row} {
    refusal {column::mirror mirror_odd {type p w 1 l 1 nf 2 ratio {1 3}}}
} {ratio '1 3' has 2 odd unit counts; a common centroid in one row allows one}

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

finish generators
quit -noprompt
