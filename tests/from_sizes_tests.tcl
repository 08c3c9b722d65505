source tests/setup.tcl

set folder build/tests/from_sizes
file delete -force $folder
file mkdir $folder

# The project's sizes file with one line changed, written for one case
proc sizes_with {name from to} {
    global folder
    set handle [open sizing/sizes.spice r]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "sizing/sizes.spice holds no '$from'"
    }
    set path $folder/$name.spice
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

proc generate {sizes name} {
    global folder
    if {[catch {exec tclsh xschem/from_sizes.tcl -sizes $sizes -out $folder/$name} output]} {
        return "refused: $output"
    }
    return written
}

proc compensation_line {name} {
    global folder
    set handle [open $folder/$name/ota.sch r]
    set text [read $handle]
    close $handle
    regexp {name=(CCOMP\S*)\s+W=(\S+)\s+L=(\S+)} $text -> instance w l
    return "$instance $w $l"
}

test sizes-missing {a missing sizes file} {
    generate $folder/nothing.spice missing
} {refused: xschem/from_sizes.tcl: no sizes file at build/tests/from_sizes/nothing.spice}

test sizes-garbled {a parameter without a value} {
    generate [sizes_with garbled "pair_w=10 pair_l=1" "pair_w=10 pair_l"] garbled
} {refused: xschem/from_sizes.tcl: build/tests/from_sizes/garbled.spice: 'pair_l' is not name=value}

test sizes-absent {a size that the file does not give} {
    generate [sizes_with absent ".param pair_fingers=32" ""] absent
} {refused: xschem/from_sizes.tcl: the sizes file gives no pair_fingers}

test sizes-fraction {a finger count that is not whole} {
    generate [sizes_with fraction "pair_fingers=32" "pair_fingers=31.5"] fraction
} {refused: xschem/from_sizes.tcl: pair_fingers '31.5' in the sizes file is not a whole number}

test sizes-negative {a width that is not positive} {
    generate [sizes_with negative "sink_w=12" "sink_w=-12"] negative
} {refused: xschem/from_sizes.tcl: sink_w '-12' in the sizes file is not a positive number}

test sizes-tail {a tail that is no multiple of four} {
    generate [sizes_with tail "tail_fingers=20" "tail_fingers=18"] tail
} {refused: xschem/from_sizes.tcl: the tail has 18 fingers, which is no multiple of four}

test sizes-compensation-one {a compensation square at the kit's 30 um stays one device} {
    generate [sizes_with one "compensation_capacitor_side=44" "compensation_capacitor_side=30"] one
    compensation_line one
} {CCOMP 30 30}

test sizes-compensation-split {just past 30 um the square becomes four of half the side} {
    generate [sizes_with split "compensation_capacitor_side=44" "compensation_capacitor_side=30.5"] split
    compensation_line split
} {CCOMP[3:0] 15.25 15.25}

test sizes-compensation-project {the project's 44 um square is four of 22 um} {
    generate sizing/sizes.spice project
    compensation_line project
} {CCOMP[3:0] 22 22}

finish from_sizes_tests
