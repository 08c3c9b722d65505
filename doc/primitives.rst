=================
Layout primitives
=================

The primitives are Magic Tcl procedures that draw the channel's matched
devices and guard rings from the kit's own device generator. Each procedure
writes one cell with its ports labelled on metal, refuses a request that the
kit or the matching pattern cannot hold, and is signed off through a
reference instance at the size that the integrator uses. The procedures live
in ``layout/primitives``, and the drawing steps that they share live in
``layout/lib/draw.tcl``.

Construction
============

Every device is a row of islands. An island is one kit device of ``nf``
fingers of width ``w`` and length ``l``, drawn by the kit's generator with gate
contacts at both ends and no guard ring. Its fingers alternate source and drain
from the left, so an island with an even finger count has a source stripe at
each end.

Over each row run horizontal metal 2 tracks, one for every source or drain net
of the row across the diffusion and one for every gate net above it. A via on
each stripe or gate bar joins it to its net's track. Vertical metal 3 straps on
both sides of the rows join the tracks of a net, so both halves of a matched
structure see the same wiring. Each port is labelled on its left strap.

A dummy island has its gate, source and drain joined in metal 1 and tied to
the body net, which runs on its own track out to the guard ring.

Differential pair
-----------------

``column::diffpair NAME PARAMETERS`` draws a common-centroid pair. Rows
alternate ABBA and BAAB, and each row carries a dummy island at both ends.
Between two rows a tap strip of the well's type joins the guard ring, so that
no diffusion lies more than 15 um from a tap.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - type
     - ``n`` or ``p``
   * - w, l
     - finger width and length in um, at least 0.42 and 0.5
   * - fingers
     - fingers of each device, a multiple of twice the row count
   * - rows
     - number of rows
   * - gate_a, gate_b, drain_a, drain_b, source, body
     - net names, which are also the port names

Cascode current mirror
----------------------

``column::mirror NAME PARAMETERS`` draws a low-voltage cascode mirror. The
mirror devices share the gate net ``in``, which is the drain of the reference
cascode, and the cascode devices take their gate from the port ``cascode``.
The mirror devices fill one row and the cascodes a second row above it. Both
rows hold the same palindrome of units, so every device has its centroid at the
middle of the row, and both rows end in dummies.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - type
     - ``n`` or ``p``
   * - w, l, cascode_l
     - finger width, mirror length and cascode length in um
   * - nf
     - fingers of one unit
   * - ratio
     - units of the reference and of each output, such as ``{1 8 8}``; at most
       one count may be odd, and that unit sits in the middle
   * - outputs
     - output port names, one for each output
   * - in, cascode, source, body
     - net names, which are also the port names

Guard rings
-----------

``column::nwell_ring`` and ``column::ptap_ring`` take a cell name, a box and a
ring width (0.6 um unless given). Each draws tap, local interconnect and
metal 1 as four overlapping sides around the box, so the loop is closed by
construction. The n-well ring also draws the n-well over the box and the ring.
The ring's port is ``body``.

Reference instances
===================

Each reference instance reads its device sizes from the netlist that xschem
writes from its schematic, draws the primitive, places it in its guard ring,
ties the body tracks and tap strips to the ring, and labels every port again in
the top cell. A change of size in a schematic therefore moves both views.

.. list-table::
   :header-rows: 1

   * - Cell
     - Primitive and ring
     - Devices
   * - input_pair
     - pair in four rows, n-well ring
     - two pfet_g5v0d10v5 of 32 fingers of 10 um by 1 um
   * - fold_mirror
     - mirror 1:8:8, p-tap ring
     - nfet_g5v0d10v5 units of two 8 um fingers, 2 um mirror and 1 um
       cascode lengths
   * - load_mirror
     - mirror 1:1 of two units each side, n-well ring
     - pfet_g5v0d10v5 units of two 8 um fingers, 2 um mirror and 1 um
       cascode lengths
   * - nwell_ring_ref
     - one pfet_g5v0d10v5 in an n-well ring
     - two 2 um fingers of 1 um
   * - ptap_ring_ref
     - one nfet_g5v0d10v5 in a p-tap ring
     - two 2 um fingers of 1 um

The sizes are the integrator's planned ones, from a 60 uA tail and 5 uA mirror
units. The sizing study will set the final sizes.

Refused requests
================

A generator stops with an error before it draws when a finger is narrower or
shorter than the kit's minimum for the 5 V devices, when the device type is
not ``n`` or ``p``, when a pair's finger count cannot be split into ABBA
segments over its rows, when a mirror's ratio holds a count that is not a
positive integer or more than one odd count, when a parameter is unknown, and
when a finger is too narrow for the tracks that its row needs. The tests in
``tests/generators.tcl`` hold one case for each.

Characterisation
================

Two benches measure the matched primitives on the extracted netlists of the
reference instances. Their rows are in ``signoff/column.toml`` and run at
VDD 3.0 V, the supply with the least headroom.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Figure
     - Limit
   * - pair_offset
     - ``benches/pair_offset.sp``
     - input offset of input_pair, mean plus and minus 3σ of 40 samples at tt
     - ±5 mV
   * - fold_mirror_ratio
     - ``benches/mirror_ratio.sp``
     - largest error of either fold_mirror output against eight times its
       reference, over 0.5 V to 2.5 V of output at every corner
     - 1%
   * - load_mirror_ratio
     - ``benches/mirror_ratio.sp``
     - largest error of the load_mirror output against its reference, over
       the same range and corners
     - 1%

The pair bench biases input_pair as in the integrator, with a 60 uA tail, both
gates at VREF of 0.5 V and both drains held at 0.4 V, and finds the
differential input at which the drain currents are equal. The mirror bench
feeds each reference from a current source at 5 uA a unit, takes each cascode
bias from a diode-connected kit device in the bench, and sweeps the outputs.

Derivation of the limits
------------------------

The pair's offset moves the integrator's reset level away from VREF, and with
it the whole 2.0 V output range, while every stage after the integrator is
planned for exactly 0.5 V to 2.5 V. CDS cancels the offset itself, so the limit
only has to keep this shift small against the ranges. A 3σ offset of 5 mV is
0.25% of the swing and a quarter of the 20 mV residual offset that the
specification allows at the channel output.

Each fold_mirror output sinks 40 uA, of which 30 uA is the input pair's half
of the tail, so the cascode branch carries only the remaining 10 uA and any
error of the sink appears four times larger in the branch. A 1% limit keeps
the branch within 4% of its plan, which holds the output stage's slew and the
cascode's gm close to the values that the OTA budget of 120 uA was sized with.
The load mirror carries the branch current itself, so the same 1% keeps the
two halves of the OTA's output stage within 0.1 uA of each other.

Results
-------

The figures below come from ``signoff run signoff/column.toml`` on the
extracted layouts at commit 2d19b30.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Where
   * - pair_offset
     - −2.69 mV and +2.69 mV
     - tt, 40 samples
   * - fold_mirror_ratio
     - 0.084%
     - ff_cold
   * - load_mirror_ratio
     - 0.370%
     - ss_cold

Each schematic draws its devices as a vector of one-finger instances, such as
``MA[31:0]``, because the kit scales both its mismatch and its corner shift of
threshold with the width of one device. A schematic that drew each device as
one instance of many fingers gave fold_mirror an error of 0.7% at ss_cold that
the layout does not have, and one that repeated a finger with ``m`` gave every
finger the same mismatch draw and a pair offset five times too large.

The benches' figures were computed once more by a second route, kept in
``tests/cases`` and run by ``make test``. For the pair, the drain-current
difference at zero input divided by its slope gives −0.632 mV for sample 1 at
tt, against −0.632 mV from the bench, and the slope of 581 uS is the pair's gm.
For the mirrors, a separate operating point at 1.5 V gives the same errors as
the bench to within 0.001 percentage points.
