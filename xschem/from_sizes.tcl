proc read_sizes {path} {
    if {![file exists $path]} {
        error "no sizes file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set sizes [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\.param\s+(.*)$} $line -> rest]} {
            continue
        }
        foreach pair [regexp -all -inline {\S+} $rest] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $pair -> name value]} {
                error "$path: '$pair' is not name=value"
            }
            dict set sizes $name $value
        }
    }
    return $sizes
}

proc size {sizes name} {
    if {![dict exists $sizes $name]} {
        error "the sizes file gives no $name"
    }
    set value [dict get $sizes $name]
    if {![string is double -strict $value] || $value <= 0} {
        error "$name '$value' in the sizes file is not a positive number"
    }
    return $value
}

proc count {sizes name} {
    set value [size $sizes $name]
    if {![string is integer -strict $value]} {
        error "$name '$value' in the sizes file is not a whole number"
    }
    return $value
}

proc instance_name {name count} {
    if {$count == 1} {
        return $name
    }
    return "$name\[[expr {$count - 1}]:0\]"
}

namespace eval sheet {
    variable lines {}
    variable labels 0
    # pin offsets of the kit symbols
    variable pins {
        n {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        p {D {20 30} G {-20 0} S {20 -30} B {20 0}}
        r {P {0 -30} M {0 30} B {-20 0}}
        c {c0 {0 -30} c1 {0 30}}
    }
}

proc sheet::start {} {
    variable lines
    variable labels
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    set labels 0
}

proc sheet::label {x y net} {
    variable lines
    variable labels
    incr labels
    set flip [expr {$x >= 0 ? 1 : 0}]
    lappend lines "C {lab_pin.sym} $x $y 0 $flip {name=l$labels sig_type=std_logic lab=$net}"
}

proc sheet::connect {kind x y nets} {
    variable pins
    foreach {pin net} $nets {
        lassign [dict get $pins $kind $pin] dx dy
        label [expr {$x + $dx}] [expr {$y + $dy}] $net
    }
}

proc sheet::mos {kind name count w l x y nets} {
    variable lines
    set model [expr {$kind eq "n" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
    lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=[instance_name $name $count]
W=$w
L=$l
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=$model
spiceprefix=X
}"
    connect $kind $x $y $nets
}

proc sheet::resistor {name count w l x y nets} {
    variable lines
    lappend lines "C {sky130_fd_pr/res_xhigh_po.sym} $x $y 0 0 {name=[instance_name $name $count]
W=$w
L=$l
model=res_xhigh_po
spiceprefix=X
mult=1}"
    connect r $x $y $nets
}

proc sheet::capacitor {name count side x y nets} {
    variable lines
    lappend lines "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=[instance_name $name $count]
W=$side
L=$side
MF=1
model=cap_mim_m3_1
spiceprefix=X}"
    connect c $x $y $nets
}

# Ports stand in a column at the left, in the order of the symbol.
proc sheet::ports {ports} {
    variable lines
    set y 0
    set index 0
    foreach {name direction} $ports {
        incr index
        lappend lines "C {${direction}pin.sym} -400 $y 0 0 {name=p$index lab=$name}"
        incr y 40
    }
}

proc sheet::write {path source} {
    variable lines
    lappend lines "T {Written by xschem/from_sizes.tcl from $source. Change the sizes file or the script, not this file.} -400 -120 0 0 0.3 0.3 {}"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc input_pair {sizes} {
    set w [size $sizes pair_w]
    set l [size $sizes pair_l]
    set fingers [count $sizes pair_fingers]
    sheet::start
    sheet::ports {gate_a i gate_b i drain_a io drain_b io source io body io}
    sheet::mos p MA $fingers $w $l 0 0 {D drain_a G gate_a S source B body}
    sheet::mos p MB $fingers $w $l 200 0 {D drain_b G gate_b S source B body}
}

# The OTA's folding sinks with their reference. Each device has its own
# source, which the OTA degenerates, and the reference's drain is apart from
# its gate, because the OTA holds it at the folding level under a cascode.
proc fold_mirror {sizes} {
    set w [size $sizes sink_w]
    set l [size $sizes sink_l]
    set fingers [count $sizes sink_fingers]
    sheet::start
    sheet::ports {in i drain_ref io out_a io out_b io source_ref io source_a io source_b io body io}
    sheet::mos n MREF 1 $w $l 0 0 {D drain_ref G in S source_ref B body}
    sheet::mos n MA $fingers $w $l 200 0 {D out_a G in S source_a B body}
    sheet::mos n MB $fingers $w $l 400 0 {D out_b G in S source_b B body}
}

# The OTA's PMOS sources and cascodes, a low-voltage cascode mirror
proc load_mirror {sizes} {
    set w [size $sizes source_p_w]
    set l [size $sizes source_p_l]
    set cascode_w [size $sizes cascode_p_w]
    set cascode_l [size $sizes cascode_p_l]
    set fingers [count $sizes source_p_fingers]
    set cascodes [count $sizes cascode_p_fingers]
    sheet::start
    sheet::ports {in i out io cascode i source io body io}
    sheet::mos p MREF $fingers $w $l 0 100 {D mid_ref G in S source B body}
    sheet::mos p MCREF $cascodes $cascode_w $cascode_l 0 0 {D in G cascode S mid_ref B body}
    sheet::mos p MOUT $fingers $w $l 200 100 {D mid_out G in S source B body}
    sheet::mos p MCOUT $cascodes $cascode_w $cascode_l 200 0 {D out G cascode S mid_out B body}
}

proc ota {sizes} {
    foreach group {pair pmos_unit sink guard cascode_n source_p cascode_p} {
        set w($group) [size $sizes ${group}_w]
        set l($group) [size $sizes ${group}_l]
    }
    foreach group {pair tail sink guard cascode_n source_p cascode_p} {
        set n($group) [count $sizes ${group}_fingers]
    }
    if {$n(tail) % 4} {
        error "the tail has $n(tail) fingers, which is no multiple of four"
    }
    set replica_n [count $sizes cascode_n_replicas]
    set replica_p [count $sizes cascode_p_replicas]
    set rw [size $sizes degeneration_resistor_w]
    set degeneration [size $sizes degeneration_resistor_l]
    sheet::start
    sheet::ports {inp i inm i out o vdd io vss io ibias io}
    # bias from the 5 uA that the chip's generator sinks from ibias
    sheet::mos p MREF 1 $w(pmos_unit) $l(pmos_unit) 0 0 {D ibias G ibias S vdd B vdd}
    sheet::mos p MBIASN 1 $w(pmos_unit) $l(pmos_unit) 200 0 {D vbn G ibias S vdd B vdd}
    sheet::mos p MBIASC 1 $w(pmos_unit) $l(pmos_unit) 400 0 {D vcn G ibias S vdd B vdd}
    sheet::mos n MSREF 1 $w(sink) $l(sink) 200 200 {D vbn G vbn S sink_reference B vss}
    sheet::resistor RDREF 1 $rw $degeneration 220 300 {P sink_reference M vss B vss}
    sheet::mos n MNREP $replica_n $w(cascode_n) $l(cascode_n) 400 200 {D vcn G vcn S fold_replica B vss}
    sheet::resistor RFOLD 1 [size $sizes fold_resistor_w] [size $sizes fold_resistor_l] 420 300 {P fold_replica M vss B vss}
    sheet::mos n MSBIAS 1 $w(sink) $l(sink) 600 200 {D vcp G vbn S sink_bias B vss}
    sheet::resistor RDBIAS 1 $rw $degeneration 620 300 {P sink_bias M vss B vss}
    sheet::mos p MQREP $replica_p $w(cascode_p) $l(cascode_p) 600 0 {D vcp G vcp S top_replica B vdd}
    sheet::resistor RTOP 1 [size $sizes top_resistor_w] [size $sizes top_resistor_l] 620 -100 {P vdd M top_replica B vss}
    # input pair and tail
    sheet::mos p MTAIL $n(tail) $w(pmos_unit) $l(pmos_unit) 900 0 {D tail G ibias S vdd B vdd}
    sheet::mos p MPA $n(pair) $w(pair) $l(pair) 800 150 {D fold_a G inp S tail B tail}
    sheet::mos p MPB $n(pair) $w(pair) $l(pair) 1000 150 {D fold_b G inm S tail B tail}
    # folding sinks and latch guards
    sheet::mos n MSA $n(sink) $w(sink) $l(sink) 800 400 {D fold_a G vbn S sink_a B vss}
    sheet::resistor RDA $n(sink) $rw $degeneration 820 500 {P sink_a M vss B vss}
    sheet::mos n MSB $n(sink) $w(sink) $l(sink) 1000 400 {D fold_b G vbn S sink_b B vss}
    sheet::resistor RDB $n(sink) $rw $degeneration 1020 500 {P sink_b M vss B vss}
    sheet::mos n MGA $n(guard) $w(guard) $l(guard) 1200 400 {D fold_a G fold_a S vss B vss}
    sheet::mos n MGB $n(guard) $w(guard) $l(guard) 1400 400 {D fold_b G fold_b S vss B vss}
    # output stage
    sheet::mos n MNA $n(cascode_n) $w(cascode_n) $l(cascode_n) 1200 200 {D mirror G vcn S fold_a B vss}
    sheet::mos n MNB $n(cascode_n) $w(cascode_n) $l(cascode_n) 1400 200 {D out G vcn S fold_b B vss}
    sheet::mos p MQA $n(cascode_p) $w(cascode_p) $l(cascode_p) 1200 0 {D mirror G vcp S top_a B vdd}
    sheet::mos p MQB $n(cascode_p) $w(cascode_p) $l(cascode_p) 1400 0 {D out G vcp S top_b B vdd}
    sheet::mos p MOA $n(source_p) $w(source_p) $l(source_p) 1200 -150 {D top_a G mirror S vdd B vdd}
    sheet::mos p MOB $n(source_p) $w(source_p) $l(source_p) 1400 -150 {D top_b G mirror S vdd B vdd}
    # The kit draws no MIM wider than 30 um, so a larger square is drawn as
    # equal squares of the same total area in parallel.
    set side [size $sizes compensation_capacitor_side]
    set split [expr {int(ceil($side / 30.0))}]
    sheet::capacitor CCOMP [expr {$split * $split}] [expr {$side / $split}] 1600 200 {c0 out c1 vss}
}

set sizes_path sizing/sizes.spice
set out xschem
foreach {option value} $argv {
    switch -- $option {
        -sizes {set sizes_path $value}
        -out {set out $value}
        default {
            puts stderr "unknown option $option"
            exit 1
        }
    }
}
if {[catch {
    set sizes [read_sizes $sizes_path]
    file mkdir $out
    foreach cell {input_pair ota} {
        $cell $sizes
        sheet::write [file join $out $cell.sch] $sizes_path
    }
} message]} {
    puts stderr "xschem/from_sizes.tcl: $message"
    exit 1
}
