source tests/setup.tcl
load_generators

# netlists for the reference reader, written where the tests may write
set cases build/tests/tgate_cases
file mkdir $cases
proc netlist {name lines} {
    set path $::cases/$name.spice
    set handle [open $path w]
    puts $handle ".subckt $name in out on off vdd vss"
    foreach line $lines {
        puts $handle $line
    }
    puts $handle ".ends"
    close $handle
    return $path
}
set switch_lines {
    "XMN\[1\] out on in vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1"
    "XMN\[0\] out on in vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1"
    "XMP\[1\] out off in vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1"
    "XMP\[0\] out off in vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1"
}

test tgate-odd-n {an odd NMOS finger count with dummies} {
    refusal {column::tgate tg_odd_n {n_fingers 3 dummies 1}}
} {NMOS finger count 3 is odd, and a half-size dummy needs an even count}

test tgate-odd-p {an odd PMOS finger count with dummies} {
    refusal {column::tgate tg_odd_p {p_fingers 5 dummies 1}}
} {PMOS finger count 5 is odd, and a half-size dummy needs an even count}

test tgate-odd-bare {an odd finger count without dummies draws} {
    dict get [column::tgate tg_odd_bare {n_fingers 3 p_fingers 1 dummies 0}] cell
} {tg_odd_bare}

test tgate-narrow-n {an NMOS finger just under the kit minimum width} {
    refusal {column::tgate tg_narrow_n {n_width 0.415}}
} {finger width 0.415 um is under the kit minimum of 0.42 um}

test tgate-narrow-p {a PMOS finger just under the kit minimum width} {
    refusal {column::tgate tg_narrow_p {p_width 0.41}}
} {finger width 0.41 um is under the kit minimum of 0.42 um}

test tgate-short-p {a PMOS length just under the kit minimum} {
    refusal {column::tgate tg_short_p {p_length 0.495}}
} {length 0.495 um is under the kit minimum of 0.5 um}

test tgate-tracks {a finger just too narrow for the in and out tracks} {
    refusal {column::tgate tg_tracks {n_width 1.315 dummies 0}}
} {finger width 1.315 um is too narrow for 2 source and drain tracks, which need at least 1.32 um}

test tgate-tracks-p {a PMOS finger well short of the in and out tracks} {
    refusal {column::tgate tg_tracks_p {p_width 1.1 dummies 0}}
} {finger width 1.1 um is too narrow for 2 source and drain tracks, which need at least 1.32 um}

test tgate-tracks-edge {the narrowest finger that holds both tracks draws} {
    dict get [column::tgate tg_tracks_edge {n_width 1.32 p_width 1.32 n_fingers 1 p_fingers 1 dummies 0}] cell
} {tg_tracks_edge}

test tgate-width-text {a finger width that is not a number} {
    refusal {column::tgate tg_width_text {n_width wide}}
} {finger width 'wide' is not a number of um}

test tgate-fingers {a finger count of zero} {
    refusal {column::tgate tg_fingers {p_fingers 0 dummies 0}}
} {finger count '0' is not a positive integer}

test tgate-key {an unknown parameter} {
    refusal {column::tgate tg_key {n_width 2 fingers 2}}
} {tgate has no parameter 'fingers'}

test tgate-clash {in and out on one net} {
    refusal {column::tgate tg_clash {in hold out hold}}
} {nets in and out are both 'hold'}

test tgate-clash-supply {a gate net on a supply} {
    refusal {column::tgate tg_clash_supply {off vdd}}
} {nets off and vdd are both 'vdd'}

test tgate-clash-default {a net renamed onto another port's default name} {
    refusal {column::tgate tg_clash_default {on off}}
} {nets on and off are both 'off'}

test tgate-net-name {a net name with a space} {
    refusal {column::tgate tg_net_name {in {top 0}}}
} {net name 'top 0' for in is not a plain name}

test tgate-clash-case {in and out whose names differ only in case} {
    refusal {column::tgate tg_clash_case {in Hold out hold}}
} {nets in 'Hold' and out 'hold' differ only in case, and a netlist takes them as one}

test tgate-clash-body {a signal on the NMOS body net} {
    refusal {column::tgate tg_clash_body {out vss}}
} {nets out and vss are both 'vss'}

test tgate-net-empty {an empty gate name} {
    refusal {column::tgate tg_net_empty {on {}}}
} {net name for on is empty}

test tgate-net-slash {a name that Magic will not label} {
    refusal {column::tgate tg_net_slash {vdd avdd/2}}
} {net name 'avdd/2' for vdd is not a plain name}

# Every size parameter refuses values that are not numbers, a negative value
# and one just past the kit's largest, and draws one at the largest.
set width_reason "the widest finger that the 5 V device models cover"
set length_reason "the longest that the 5 V device models cover"
foreach {parameter what low high past reason} [list \
        n_width "finger width" 0.42 1010 1010.005 $width_reason \
        p_width "finger width" 0.42 1010 1010.005 $width_reason \
        n_length length 0.5 20.2 20.205 $length_reason \
        p_length length 0.5 20.2 20.205 $length_reason] {
    foreach {case value message} [list \
            huge 1e9 "$what 1e9 um is over the kit maximum of $high um, $reason" \
            overflow 1e999 "$what 1e999 um is over the kit maximum of $high um, $reason" \
            infinite inf "$what 'inf' is not a number of um" \
            nan nan "$what 'nan' is not a number of um" \
            word one "$what 'one' is not a number of um" \
            empty {} "$what '' is not a number of um" \
            negative -1 "$what -1 um is under the kit minimum of $low um" \
            past $past "$what $past um is over the kit maximum of $high um, $reason"] {
        test tgate-$parameter-$case "$parameter of '$value'" \
            [list refusal [list column::tgate tg_${parameter}_$case [dict create dummies 0 $parameter $value]]] $message
    }
    set request [list column::tgate tg_${parameter}_largest [dict create dummies 0 n_fingers 1 p_fingers 1 $parameter $high]]
    test tgate-$parameter-largest "the largest $parameter draws" "dict get \[$request\] cell" tg_${parameter}_largest
}

test tgate-fingers-past {one NMOS finger more than the limit} {
    refusal {column::tgate tg_fingers_past {dummies 0 n_fingers 1001}}
} {finger count 1001 is over the limit of 1000, which keeps the cell well inside Magic's coordinates}

test tgate-fingers-octal {a PMOS finger count with a leading zero, which Tcl reads as octal} {
    refusal {column::tgate tg_fingers_octal {dummies 0 p_fingers 010}}
} {finger count '010' is not a positive integer}

test tgate-fingers-largest {the largest finger count draws} {
    dict get [column::tgate tg_fingers_largest {dummies 0 n_fingers 1000 p_fingers 1}] cell
} tg_fingers_largest

test tgate-dummies-two {dummies neither 0 nor 1} {
    refusal {column::tgate tg_dummies_two {dummies 2}}
} {dummies '2' must be 0 or 1}

test tgate-dummies-word {dummies given as a word} {
    refusal {column::tgate tg_dummies_word {dummies yes}}
} {dummies 'yes' must be 0 or 1}

test tgate-ports {a switch with dummies labels each port once} {
    set drawn [column::tgate tg_ports {n_width 2 p_width 3 n_fingers 2 p_fingers 4}]
    lsort [dict keys [dict get $drawn ports]]
} {in off on out vdd vss}

test tgate-ports-renamed {a bare switch takes the caller's net names} {
    set drawn [column::tgate tg_renamed {dummies 0 n_fingers 1 p_fingers 1 in top0 out sum on code0 off code0_b}]
    list [lsort [dict keys [dict get $drawn ports]]] [lindex [dict get $drawn ports code0] 4] [lindex [dict get $drawn ports vss] 4]
} {{code0 code0_b sum top0 vdd vss} metal3 metal1}

test tgate-ports-inside {every port lies inside the cell} {
    set drawn [column::tgate tg_inside {n_width 2 p_width 4 n_fingers 4 p_fingers 2}]
    set outside {}
    dict for {net box} [dict get $drawn ports] {
        lassign $box x1 y1 x2 y2
        if {$x1 < 0 || $y1 < 0 || $x2 > [dict get $drawn width] || $y2 > [dict get $drawn height]} {
            lappend outside $net
        }
    }
    set outside
} {}

test tgate-gates-apart {without dummies the two gate straps do not meet} {
    set drawn [column::tgate tg_apart {dummies 0 n_fingers 1 p_fingers 1}]
    expr {[lindex [dict get $drawn ports on] 3] < [lindex [dict get $drawn ports off] 1]}
} 1

test reference-half {a dummy that is not half the switch} {
    set path [netlist tg_half [concat $switch_lines {
        "XMND\[1\] out off out vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1"
        "XMND\[0\] out off out vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1"
        "XMPD out on out vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1"
    }]]
    refusal {column::tgate_reference tg_half 1 $path}
} {dummy MND in build/tests/tgate_cases/tg_half.spice has 2 fingers, not half of the 2 of MN}

test reference-finger {a dummy with another finger width than its switch} {
    set path [netlist tg_finger [concat $switch_lines {
        "XMND out off out vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1"
        "XMPD out on out vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3 nf=1 m=1"
    }]]
    refusal {column::tgate_reference tg_finger 1 $path}
} {dummy MPD in build/tests/tgate_cases/tg_finger.spice has other fingers than MP}

test reference-no-dummy {a netlist without the PMOS dummy} {
    set path [netlist tg_no_dummy [concat $switch_lines {
        "XMND out off out vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1"
    }]]
    refusal {column::tgate_reference tg_no_dummy 1 $path}
} {build/tests/tgate_cases/tg_no_dummy.spice has no dummy MPD}

test reference-extra-dummy {a bare switch whose netlist has a dummy} {
    set path [netlist tg_extra [concat $switch_lines {
        "XMND out off out vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1"
    }]]
    refusal {column::tgate_reference tg_extra 0 $path}
} {build/tests/tgate_cases/tg_extra.spice has a dummy MND, but tg_extra is drawn without dummies}

test reference-missing {a missing netlist} {
    refusal {column::tgate_reference tg_missing 1 $cases/no_such_netlist.spice}
} {netlist build/tests/tgate_cases/no_such_netlist.spice is missing}

test reference-sizes {a reference takes its sizes from the netlist} {
    set path [netlist tg_sizes [concat $switch_lines {
        "XMND out off out vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1"
        "XMPD out on out vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1"
    }]]
    dict get [column::tgate_reference tg_sizes 1 $path] cell
} {tg_sizes}

# The NMOS half of a bare switch of one 0.5 um finger in each row. The row is
# the finger pitch of 0.79 um plus 0.145 um at each end, so it spans 0.54 um
# either side of its centre. The straps of out and on stand 1 um beyond the
# row and the strap of in one strap pitch of 0.8 um further out, each a strip
# of metal 3 0.4 um by 1 um with one via2. Each net's metal 2 track, 0.4 um
# wide, runs from the far end of the row to the outer edge of its strap. A
# via1 with a 0.32 um metal 1 pad joins each track to its stripe, or for on to
# the gate bar, which is 0.6 um high, 0.04 um shorter than the gate and holds
# that pad. Magic keeps a via in place of the metals that it joins, so each
# metal leaves out its vias.
set half_row [expr {(0.5 + 0.29) / 2 + 0.145}]
set inner [expr {$half_row + 1.0}]
set tracks [expr {0.4 * (3 * ($half_row + $inner + 0.4) + 0.8)}]
set via1 [expr {3 * 0.26 * 0.26}]
set via2 [expr {3 * 0.28 * 0.28}]
test tgate-painted-area {the NMOS half of a bare switch paints its gate bar, tracks, straps and vias} {
    column::tgate tg_painted {n_width 2 n_length 0.5 n_fingers 1 p_width 2 p_length 0.5 p_fingers 1 dummies 0}
    painted_areas tg_painted_nmos
} [area_list [dict create metal1 [expr {(0.5 - 0.04) * 0.6 + 2 * 0.32 * 0.32 - $via1}] via1 $via1 \
    metal2 [expr {$tracks - $via1 - $via2}] via2 $via2 metal3 [expr {3 * 0.4 * 1.0 - $via2}]]]

finish tgate_tests
quit -noprompt
