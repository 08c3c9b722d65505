# The designer's choices. Widths and lengths are in um, currents in uA,
# resistances in kOhm. A matched group is drawn as one-finger devices of
# the size given, repeated "fingers" times on each side.
namespace eval sizing {
    variable reference_current 5

    variable units {
        pair {type p width 10 length 1}
        pmos_unit {type p width 5 length 4}
        sink {type n width 20 length 4}
        cascode_n {type n width 40 length 2}
        source_p {type p width 10 length 2}
        cascode_p {type p width 20 length 1}
    }

    # pair fingers on each side, tail fingers of pmos_unit, sink fingers on
    # each side at 5 uA each, output-stage fingers on each side
    variable counts {
        pair 24
        tail 14
        sink 16
        cascode_n 9
        source_p 18
        cascode_p 18
    }

    # res_xhigh_po of one width: each sink finger's degeneration, and the
    # drops under the cascode bias replicas that set the folding nodes and
    # the tops of the PMOS sources, so that both follow the resistor corner
    variable resistor_width 1.41
    variable resistances {degeneration 20 fold 60 top 50}
}
