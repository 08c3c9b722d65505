# The designer's choices. Widths and lengths are in um, currents in uA,
# resistances in kOhm. A matched group is drawn as one-finger devices of
# the size given, repeated "fingers" times on each side.
namespace eval sizing {
    variable reference_current 5

    variable units {
        pair {type p width 10 length 1}
        pmos_unit {type p width 5 length 4}
        sink {type n width 12 length 4}
        guard {type n width 4 length 0.5}
        cascode_n {type n width 20 length 2}
        source_p {type p width 10 length 2}
        cascode_p {type p width 20 length 1}
    }

    # pair fingers on each side, tail fingers of pmos_unit, sink fingers on
    # each side at 5 uA each, guard and output-stage fingers on each side.
    # The sinks carry less than the tail, so each output branch carries
    # only 15 uA and adds little noise.
    variable counts {
        pair 32
        tail 20
        sink 13
        guard 1
        cascode_n 6
        source_p 3
        cascode_p 3
    }

    # The sinks' drains load the folding nodes with about 40 fF a finger,
    # which sets the second pole, so a capacitor on the output holds the
    # phase margin. Side of one cap_mim_m3_1 from the output to VSS, or 0.
    variable compensation_side 44

    # res_xhigh_po of one width: each sink finger's degeneration, and the
    # drops under the cascode bias replicas that set the folding nodes and
    # the tops of the PMOS sources, so that both follow the resistor corner
    variable resistor_width 1.41
    variable resistances {degeneration 22 fold 52 top 50}
}
