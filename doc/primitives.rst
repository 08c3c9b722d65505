=================
Layout primitives
=================

The primitives are Magic Tcl procedures that draw the channel's matched
devices, capacitor banks, switches and guard rings from the kit's own device
generators. Each procedure
writes one cell with its ports labelled on metal, refuses a request that the
kit or the matching pattern cannot hold, and is signed off through a
reference instance at the size that the integrator uses. The procedures live
in ``layout/primitives``, and the drawing steps that they share live in
``layout/lib``. Sourcing ``layout/lib/draw.tcl``, which holds the drawing
basics and the checks of sizes and names, loads the rest of the library.

.. list-table::
   :header-rows: 1

   * - File
     - Concern
   * - draw.tcl
     - grid, shapes, labels, cells, size and name checks
   * - netlist.tcl
     - reading device sizes from xschem netlists
   * - rows.tcl
     - kit devices, device rows, tap strips and the centroid order
   * - routing.tcl
     - vias, metal 3 straps, ties to a ring and the trunks of a block
   * - rings.tcl
     - ring loops, reference instances and ringed blocks

Construction
============

Every device is a row of islands. An island is one kit device of ``nf``
fingers of width ``w`` and length ``l``, drawn by the kit's generator with gate
contacts at both ends and no guard ring. Its fingers alternate source and drain
from the left, so an island with an even finger count has a source stripe at
each end. An island may be mirrored, with its drain stripe first.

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
The units of all devices form one palindrome, except for a matched pair of odd counts as described below. The mirror devices fill
``rows`` rows and the cascodes ``cascode_rows`` rows above them, and each block
cuts the palindrome into consecutive pieces whose sizes read the same from both
ends. Each row then holds its partner from the other end of the block in
reverse, so every device has its centroid at the middle of each block. With a
single row the piece is the whole palindrome. Every row ends in dummies, and a
tap strip of the well's type runs between rows to the guard ring, so that long
fingers stay within 15 um of a tap.

With ``cascode_rows 0`` the mirror has no cascodes. The reference is then a
diode on ``in``, each output's drain is its output, and ``sources`` may give
each device a source net of its own, which the OTA degenerates. The cascodes
may have their own finger width, ``cascode_w``.

Several odd unit counts are allowed. Their odd units sit together in the
middle, so their centroids lie off the middle by a fraction of a unit pitch.
When two odd counts are equal, the two devices are taken as a matched pair.
They end the middle, the right half repeats the left mirrored with the two
exchanged, and the second half of the units is drawn mirrored, so a turn of
the block about its middle maps each unit of one device on a unit of the
other, stripes included. A 3:3 mirror in one row then reads ABABAB.

A unit at the end of a row faces a dummy, while the others face their
neighbours, so the two nets of a matched pair see the same wiring only when
the ends of the rows fall equally to both. A single row of a palindrome has
the same device at both ends, and so has the middle row of an odd count. The
reference instances therefore use even row counts, chosen so that the ends
fall equally, and the coupling test below holds them to it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - type
     - ``n`` or ``p``
   * - w, l, cascode_w, cascode_l
     - finger width and length of the mirror devices and of the cascodes
       in um; the cascodes take ``w`` unless given
   * - nf
     - fingers of one unit
   * - ratio
     - units of the reference and of each output, such as ``{1 13 13}``
   * - rows, cascode_rows
     - number of mirror rows and of cascode rows, 1 unless given, and
       ``cascode_rows 0`` for none; an odd total of units needs an odd
       number of rows, and no row may be empty
   * - sources
     - a source net for each device, reference first, in place of
       ``source``
   * - outputs
     - output port names, one for each output
   * - in, cascode, source, body
     - net names, which are also the port names

Capacitor array
---------------

``column::cap_array NAME PARAMETERS`` draws a binary-weighted array of equal
cap_mim_m3_1 units. Bit b has 2^b units. The least significant unit sits at
the centre of an odd-by-odd grid, and every other bit takes places in pairs
that are point-symmetric about it, so each bit has its centroid at the centre.
The pairs are dealt to the bits in ruler order from the centre outwards, so
each bit spreads from the middle of the array to its edge. Four bits fill a
3 by 5 grid and eight bits a 15 by 17 grid exactly. Places left over in other
grids become dummies. A ring of dummy units of the same size and pitch
surrounds the grid, with both plates on the shield net.

Each unit comes from the kit's generator. The top plate (capm and metal 4)
faces the summing node. Bottom plates drop by via2 to metal 2 tracks under the
columns, which meet metal 3 buses south of the array. A common top plate rises
by via4 to a metal 5 track over each row, which meets a metal 4 bus west of the
array, and metal 4 on the shield net fills the gaps between the rows.

A split top has no metal 5, because tracks of every bit over every unit
coupled each bit's top plate to the others and loaded the summing node with
about 0.35 pF. Each gap between rows holds at most one metal 4 lane, and every
unit reaches a lane of its own bit above or below its row by a short stub. The
lanes run west out of the ring to a metal 3 bus for each bit. Of the
point-symmetric placements that allow this, the generator takes the one whose
lanes pass the fewest units of other bits and dummies. Four bits fill the
3 by 5 grid as below, and the lanes' bits from the top gap down are 2, 3, 1,
0, 3 and 2.

.. list-table::
   :header-rows: 1

   * - Row
     - Bits of its three units
   * - top
     - 3, 2, 2
   * - second
     - 3, 3, 3
   * - middle
     - 1, 0, 1
   * - fourth
     - 3, 3, 3
   * - bottom
     - 2, 2, 3

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - bits
     - number of bits, 1 to 8, or 1 to 4 with a split top
   * - w, l
     - unit width and length in um, 2 to 30 on a 0.01 um grid
   * - top
     - ``common`` for one top plate net, ``split`` for one top plate net
       for each bit
   * - bottom_nets, top_nets, shield
     - net names, which are also the port names; by default ``bottom0`` and
       up, ``top`` or ``top0`` and up, and ``shield``

Transmission gate
-----------------

``column::tgate NAME PARAMETERS`` draws a transmission-gate switch as one
cell. The NMOS row sits in a p-tap ring at the bottom and the PMOS row in an
n-well ring above it. With dummies, each row holds the switch as two islands
of half its fingers on either side of a half-size dummy, whose source and
drain are both on the hold side ``out`` and whose gate takes the opposite
phase. The dummy absorbs the channel charge that the switch releases towards
the hold side when it opens. The signal straps run on the left and the gate
straps on the right, because a gate strap beside a signal strap couples a few
femtofarads of the gate step into it, about a millivolt on 4 pF. The straps
run through both rings to the cell's edges, so cells abut in any direction.
Each row carries the in and out tracks across its diffusion, so every finger
must be at least 1.32 um wide.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - n_width, n_length, n_fingers
     - NMOS finger width and length in um, and finger count
   * - p_width, p_length, p_fingers
     - the same for the PMOS
   * - dummies
     - 1 for half-size dummies on the hold side, 0 for none; with 1 both
       finger counts must be even
   * - in, out, on, off, vdd, vss
     - net names, which are also the port names; ``on`` drives the NMOS gate
       and closes the switch when high, ``off`` drives the PMOS gate

Guard rings
-----------

``column::nwell_ring`` and ``column::ptap_ring`` take a cell name, a box and a
ring width (0.6 um unless given). Each draws tap, local interconnect and
metal 1 as four overlapping sides around the box, so the loop is closed by
construction. The n-well ring also draws the n-well over the box and the ring.
The ring's port is ``body``.

Matched wiring
--------------

The pair and the mirrors name their matched pairs of nets, and
``column::draw_rows`` and ``column::draw_straps`` wire the two nets of each
pair alike. On the left the two nets of a pair take neighbouring strap places,
and on the right they take the same places the other way round. Each net's
tracks are therefore equally long and cross the same straps. Both straps of a
pair span the tracks of both nets, and an unpaired net takes one place on both
sides.

In a row that holds both nets of a pair, the tracks run from the bottom as the
first net of each pair, then the unpaired nets, then the second nets in
reverse order. Where two or more unpaired nets lie between them, the first is
repeated at the end, so both nets of a pair have the same neighbour. A body
track runs at both edges of the source and drain tracks and above the gate
tracks, so the tap strips, gate tracks and rings around a row reach both nets
alike. Every other row starts with the second nets. A finger too narrow for
the extra tracks keeps its tracks in the order of first use, and its straps
stay mirrored.

.. list-table::
   :header-rows: 1

   * - Cell
     - Matched pairs
   * - input_pair
     - gate_a and gate_b, drain_a and drain_b
   * - fold_mirror
     - out_a and out_b, mid_a and mid_b
   * - load_mirror
     - mid_ref and mid_out

In a mirror, outputs of equal unit counts pair in turn, and so do their inner
nets. The mirror labels its inner nets as nets without making them ports, so
that they keep their names in extraction. An output left without a partner
that has as many units as the reference pairs only its inner net with
``mid_ref``. The reference's drain ``in`` is also the gate of every mirror
device and cannot see the same wiring as an output, while both inner nets join
a mirror drain to a cascode source of the same size.

``make coupling`` extracts the three cells with ``signoff extract`` and runs
``tests/coupling.tcl``. For each pair it compares the wiring capacitance of
the two nets to every third net. A third net that belongs to another pair is
compared through its partner, so drain_a to gate_b meets drain_b to gate_a. In
load_mirror the nets ``in`` and ``out`` are left out, because inside each
cascode the inner net's stripes flank the drain stripe, which is ``in`` for
``mid_ref`` and ``out`` for ``mid_out``.

The test fails where two compared couplings differ by more than 0.5 fF. Such
a difference turns the swing of the third net into a differential charge. At
the summing node, with Cf of 2 pF, 2 fF from an aggressor that swings 2 V
already gives 2 mV, the whole crosstalk limit of 0.1%, and 0.5 fF keeps such
an error to a quarter of that. The same tolerance holds for the large
couplings of the drains and inner nets to the body and the source, which
unbalance the capacitance of the two halves when they differ.

``make coupling`` prints the largest difference of each cell. The figures
below are from the layouts at commit 2cf5312.

.. list-table::
   :header-rows: 1

   * - Cell
     - Largest difference
     - Between
   * - input_pair
     - 0.02 fF
     - gate_a and gate_b to drain_a and drain_b, each to its own
   * - fold_mirror
     - 0.14 fF
     - mid_a and mid_b to mid_ref, 20.38 fF and 20.24 fF
   * - load_mirror
     - 0.01 fF
     - mid_ref and mid_out to the source, 51.45 fF and 51.46 fF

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
     - mirror 2:16:16 of one-finger units in six rows and two cascode rows,
       p-tap ring
     - nfet_g5v0d10v5 fingers of 24 um, 11.5 um mirror and 2 um cascode
       lengths
   * - load_mirror
     - mirror 6:6 of one-finger units in four rows and two cascode rows,
       n-well ring
     - pfet_g5v0d10v5 fingers of 24 um, 19.5 um mirror and 1 um cascode
       lengths
   * - nwell_ring_ref
     - one pfet_g5v0d10v5 in an n-well ring
     - two 2 um fingers of 1 um
   * - ptap_ring_ref
     - one nfet_g5v0d10v5 in a p-tap ring
     - two 2 um fingers of 1 um
   * - injection_bank
     - capacitor array of 8 bits, common top plate
     - 255 cap_mim_m3_1 units of 2 um by 2 um (9.25 fF), 68 dummies
   * - feedback_bank
     - capacitor array of 4 bits, split top plates, and 16 transmission
       gates without dummies
     - 15 cap_mim_m3_1 units of 15.66 um by 15.66 um (0.5 pF), 20 dummies,
       switches of two 2 um by 0.5 um fingers of each type
   * - hold_switch
     - transmission gate with half-size dummies
     - NMOS of two 3.5 um fingers and PMOS of two 5 um fingers, all 0.5 um
       long, dummies of one finger each
   * - hold_switch_bare
     - the same transmission gate without dummies
     - as hold_switch

The size of the pair is the integrator's planned one, from a 60 uA tail. The
mirrors carry the integrator's planned currents and are sized for the ratio
rows under Characterisation. The sizing study will set the final sizes.

Each bit of feedback_bank has four switches. Two join its top plate to ``sum``
and its bottom plate to ``out`` when the bit is used, and two tie both plates
to ``vref`` when it is not, so an unused bit leaves both the summing node and
the output. The code comes in on ``code0`` to ``code3`` with its complements
``code0_b`` to ``code3_b``, and the shield net of the array is tied to
``vss`` inside the cell. The dummy units of both banks have both plates on one
net, which LVS drops, so the schematics hold only the active units, each as
one instance of a vector such as ``C7[127:0]``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - injection_bank
     - top, bottom0 to bottom7, shield
   * - feedback_bank
     - sum, out, vref, code0 to code3, code0_b to code3_b, vdd, vss
   * - hold_switch, hold_switch_bare
     - in, out, on, off, vdd, vss

Refused requests
================

A generator stops with an error before it draws anything when a request
breaks one of the rules below. The error names the parameter or the nets
concerned and the value given, and an upper limit's error also says where the
limit comes from.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Generators
     - Refused when
   * - any
     - pair, mirror, capacitor array, transmission gate
     - the generator has no parameter of that name, or the parameters are
       not pairs of name and value
   * - type
     - pair, mirror
     - it is neither ``n`` nor ``p``
   * - finger width
     - pair, mirror, transmission gate
     - it is not a number, is under the kit's minimum, is over 1010 um, the
       widest finger that the model bins of nfet_g5v0d10v5 and
       pfet_g5v0d10v5 cover, or is too narrow for the tracks that its row
       needs
   * - length
     - pair, mirror, transmission gate
     - it is not a number, is under the kit's minimum, or is over 20.2 um, the
       longest that the same bins cover
   * - finger count
     - pair, mirror, transmission gate
     - it is not a positive integer or is over 1000. A pair's count must also
       split into ABBA segments over its rows, and with dummies a switch's
       counts must be even.
   * - rows
     - pair
     - it is not a positive integer or is over 100
   * - rows, cascode_rows
     - mirror
     - it is not a positive integer, is over 100, exceeds the unit count, or
       is even while the unit count is odd, so that the rows cannot be cut
       point-symmetrically
   * - ratio, outputs
     - mirror
     - an entry is not a positive integer, more than one entry is odd, the
       entries add up to more than 64 units, or the outputs do not match the
       entries
   * - dummies
     - transmission gate
     - it is neither 0 nor 1
   * - bits, top
     - capacitor array
     - the bit count is outside its range in the parameter table, or the top
       mode is neither ``common`` nor ``split``
   * - w, l
     - capacitor array
     - it is not a number, lies outside the range of the kit's cap_mim_m3_1
       generator, is off the 0.01 um grid, or leaves the unit too narrow for
       its bottom plate tracks
   * - box, width
     - rings
     - a coordinate or the width is not a number or is farther than
       1000000 um from the origin, the box is empty, or the width is under
       the 0.29 um that a tap contact needs
   * - net names
     - pair, mirror, capacitor array, transmission gate
     - a name is empty or holds a character other than a letter, a digit or
       an underscore, starts with a digit, two nets share a name, two names
       differ only in case, or the count of a net list does not match the
       bits

Sizes and the finger, row, unit and bit counts are read only as plain decimal
numbers, because Tcl would otherwise take ``inf``, ``nan`` and hexadecimal as
sizes and read a count with a leading zero as octal. With the longest fingers,
the count limits keep the longest mirror row under 1.4 m, well inside the
5.3 m that Magic's coordinates reach. Names that differ only in case are one
net to a netlist, which folds case. The mirror's inner nets between each
mirror device and its cascode count as nets too. They are ``mid_ref`` for the reference and
``mid_NAME`` for an output called ``NAME`` or ``out_NAME``.

The cases are in ``tests/generators.tcl``, ``tests/tgate_tests.tcl`` and
``tests/cap_array_tests.tcl``. They include every kind of clash, values that
are not numbers, negative values, and a value just past each upper limit,
which is refused, beside the limit itself, which draws.

Each of the three suites also draws one small cell and compares the area of
every layer painted in it with figures that the test computes from the
cell's dimensions and the drawing rules, not from the drawing code. The cells are an n-well ring, the NMOS half of a transmission gate
without dummies and a one-bit capacitor array with a split top.
``tests/cases/rect_paints_nothing.patch`` stops ``column::rect`` from
painting, and ``tests/generators.tcl`` runs the ring's area test on a patched
copy under ``build/tests`` and requires it to fail.

Planted fault
-------------

``tests/faults/shorted_unit.patch`` bridges the top plate of bit 0's single
unit in a split-top array to its own bottom plate on metal 4. In
feedback_bank that shorts the least significant unit, and the ``[[fault]]``
entry ``shorted_unit`` in ``signoff/column.toml`` requires LVS to fail on
the patched copy. The faults of the layout check are described in
``doc/layout_check.rst``.

Characterisation
================

Five benches measure the primitives on the extracted netlists of the
reference instances. Their rows are in ``signoff/column.toml``. The pair and
mirror rows run at VDD 3.0 V, the supply with the least headroom, and the
bank and switch rows at both supplies unless the table says otherwise.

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
       reference, over 0.35 V to 2.5 V of output at every corner
     - 1%
   * - fold_mirror_ratio_mc
     - ``benches/mirror_ratio.sp``
     - error of larger magnitude of either fold_mirror output over the same
       range, with its sign, mean plus and minus 3σ of 40 samples at tt
     - ±1%
   * - load_mirror_ratio
     - ``benches/mirror_ratio.sp``
     - largest error of the load_mirror output against its reference, over
       0.5 V to 2.5 V below VDD at every corner
     - 1%
   * - load_mirror_ratio_mc
     - ``benches/mirror_ratio.sp``
     - error of larger magnitude of the load_mirror output over the same
       range, with its sign, mean plus and minus 3σ of 40 samples at tt
     - ±1%
   * - injection_step
     - ``benches/injection_bank.sp``
     - largest charge step of injection_bank between adjacent codes
     - 10 fC
   * - injection_monotonic
     - ``benches/injection_bank.sp``
     - smallest charge step between adjacent codes
     - above 0
   * - injection_range
     - ``benches/injection_bank.sp``
     - charge of all 255 units
     - at least 1.0 pC
   * - feedback_ratio
     - ``benches/feedback_bank.sp``
     - error of larger magnitude, with its sign, of bits 1 to 3 of
       feedback_bank against their unit counts times bit 0, the one-unit bit
     - ±1%
   * - feedback_sum_load
     - ``benches/feedback_bank.sp``
     - capacitance at ``sum`` beyond the selected bit, at code 0100
     - 150 fF
   * - hold_switch_ron
     - ``benches/hold_switch.sp``
     - largest on-resistance of hold_switch from 0.5 V to 2.5 V, at VDD 3.0 V
     - 2.5 kOhm
   * - hold_switch_bend
     - ``benches/hold_switch.sp``
     - deviation of larger magnitude, with its sign, of the pedestals on
       4 pF at 11 levels from 0.5 V to 2.5 V from their least-squares line
     - ±0.8 mV
   * - hold_switch_mismatch
     - ``benches/hold_switch.sp``
     - difference of the pedestals of two hold switches at 0.5 V, mean plus
       and minus 3σ of 40 samples at tt and VDD 3.0 V
     - ±5 mV

The pair bench biases input_pair as in the integrator, with a 60 uA tail, both
gates at VREF of 0.5 V and both drains held at 0.4 V, and finds the
differential input at which the drain currents are equal. The mirror bench
feeds the reference of fold_mirror with 5 uA and that of load_mirror with
10 uA, and takes each cascode bias from a diode-connected kit device in the
bench fed with 5 uA. It sweeps both fold_mirror outputs together from 0.35 V,
the lowest level that the OTA may give its folding nodes, and the load_mirror
output from 0.5 V below VDD, both up to 2.5 V. At the low end of each sweep the
bias devices hold the drains of the fold_mirror devices at 0.19 V to 0.24 V and
those of the load_mirror devices 0.36 V to 0.44 V below VDD over the corners.
For the mismatch rows the bench also gives the error of larger magnitude over
the sweep, and for fold_mirror over both outputs, with its sign, since the
spread about the mean needs one.

The injection bench holds the top plate of injection_bank at VREF through an
ammeter, as the integrator holds its summing node, and lets each bit's bottom
plates fall from VINJ of 0.7 V to VSS in its own microsecond through two kit
NMOS switches driven at VDD level. A charge meter, a current-controlled
current source into 1 F, integrates the ammeter's current, so the charge of
each bit is the meter's step. A step between adjacent codes is largest or
smallest at a carry, so the bench reports each bit's charge less the charge of
all lower bits.

The feedback bench uses six copies of feedback_bank. Four select one bit
each, one selects none, and each of these has its output stepped by 1 V while
a charge meter reads the charge that leaves the summing node. The sixth
selects code 0100, holds its output and steps its summing node by 0.1 V, and
the charge that it takes, less bit 2's own, is the load that the bank adds to
the summing node. The meters start from zero at the operating point, so the
switches' junction leakage adds about 0.01% over the measured window. Bits 1
to 3 are each compared with their unit count times the charge of bit 0, the
one-unit bit, so that an error of the heaviest bit is not shared out over the
bits that it is compared with.

The hold switch bench drives hold_switch and hold_switch_bare through the
100 kOhm hold resistor into 4 pF, opens them with complementary phases of
2 ns edges at VDD level, and reads the step of each hold node at 11 levels
from 0.5 V to 2.5 V in steps of 0.2 V. The bend is the deviation of larger
magnitude from the least-squares line through the 11 pedestals. A second
hold_switch at 0.5 V gives the difference between two samples. A DC sweep with 1 mV across the closed switch gives its
on-resistance.

``tests/bench_logic.tcl`` runs the live injection, feedback and hold switch
decks on stand-in cells of ideal elements, whose answers are known. Its cases
put the largest and the smallest charge step at different carries, make each
side of the feedback bench's worst-bit choice the worst, bend the pedestal
both ways and at a single level between 0.5 V, 1.5 V and 2.5 V, put a figure
just past each limit, and leave out the cell, which
must leave the figures unprinted.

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
two halves of the OTA's output stage within 0.1 uA of each other. The
mismatch rows hold each mirror to the same 1% budget, judged at three sigma
about the mean of 40 samples, because every OTA on the chip draws its own
mismatch.

The injection bank returns the charge that a dark row draws from the summing
node. The trim quantization budget allows ±2.5 mV at Cf = 2 pF, which is half
a step of 10 fC, so no step between adjacent codes may exceed 10 fC. The first
row after a DC start returns about 800 fC and a steady dark row about 405 fC,
so the range of the 255 steps must reach 1.0 pC even at capacitor low. The
trim search interpolates between two codes and assumes that the charge grows
with the code, so every step must also be positive.

No budget of the plan depends on the ratio between the feedback bits, because
every row is measured at the code that it uses and referred through the
charge gain that its own run measures. The ratio limit of 1% comes from the
settling budget and the datasheet instead. A bit 1% off moves the feedback
factor of 0.055 by the same 1%, which lengthens the linear settling of 2.9 us
by 0.03 us against the budget's margin of 0.8 us, and it moves the charge
range that the datasheet states for each code by no more than 1%. The
summing-node count of the plan holds 0.3 pF for switches and wiring, shared by
the feedback bank, the reset switch, the injection bank's top plate and the
OTA input, and the feedback bank gets half of it.

The hold switch sits in series with the hold resistor, whose smallest setting
is 25 kOhm. An on-resistance of at most a tenth of that lengthens the slow mode
of the AFT branch, Ch(R + 1/(gm·β)), by at most 10% at the settling row's
setting, or about 0.05 us against the settling budget's margin of 0.8 us. The
pedestal reaches the CDS output only through its change with the signal. The
part of that change that is linear in the signal is a gain error, which the
linearity row's least-squares line absorbs, so the figure that matters is the
bend of the pedestal away from a straight line. After the OTA's 0.02%, the
0.1% linearity row leaves 0.08% of 2.0 V, or 1.6 mV, for the hold switches and
the capacitors' voltage coefficients, and the bend may take half of it. For a
dark row both samples sit at the same level, so their pedestals cancel except
for their mismatch, which the offset budget allows 5 mV at 3σ.

Results
-------

The figures below come from ``signoff run signoff/column.toml`` on the
extracted layouts at commit 935d1bf.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Where
   * - pair_offset
     - −2.60 mV and +2.49 mV
     - tt, 40 samples
   * - fold_mirror_ratio
     - 0.254%
     - ss_hot
   * - fold_mirror_ratio_mc
     - −1.60% and +1.65%, unmet
     - tt, 40 samples
   * - load_mirror_ratio
     - 0.092%
     - ss_hot
   * - load_mirror_ratio_mc
     - −0.73% and +0.78%
     - tt, 40 samples
   * - injection_step
     - 9.19 fC
     - ss_hot
   * - injection_monotonic
     - 6.09 fC
     - ff_hot
   * - injection_range
     - 1.57 pC
     - ff_hot
   * - feedback_ratio
     - +0.122%
     - ff_hot
   * - feedback_sum_load
     - 98.6 fF
     - ss_hot
   * - hold_switch_ron
     - 2.44 kOhm
     - ss_cold
   * - hold_switch_bend
     - +0.250 mV
     - ff_cold, VDD 3.3 V
   * - hold_switch_mismatch
     - −0.048 mV and +0.045 mV
     - tt, 40 samples

The spread of fold_mirror comes mostly from its reference, which carries 5 uA
against 40 uA in each output. The 0.35 V floor keeps the mirror devices near
moderate inversion, where the error at a given length falls only slowly with
width, and the kit models no nfet_g5v0d10v5 longer than 20 um. In schematic
runs of the same bench, fold_mirror_ratio_mc gave −1.05% and +0.91% with four
reference fingers of 24 um by 20 um, in a cell 673 um tall, and was met at
−0.82% and +0.77% only with eight, in a cell 1343 um tall. The fold_mirror
drawn here is 119 um by 218 um and load_mirror 119 um by 165 um.
fold_mirror_ratio_mc is therefore unmet, and it stays open in
``signoff/pending`` with its best figure. The records of these attempts are in
``doc/attempts``. They varied only the area at a 5 uA reference and a ratio of
1 to 8, so the row is not called out of reach. The fold mirror is redrawn at
the OTA's sizes with the OTA, where degeneration and a larger reference
current are tried as well as area.

The supply does not change the bank figures, and the hold switch's pedestal
changes by a few tenths of a millivolt between 3.0 V and 3.3 V. At tt and
VDD 3.0 V the pedestal of hold_switch is −1.54 mV at 0.5 V, −0.26 mV at 1.5 V
and +1.37 mV at 2.5 V, against −3.14 mV, −0.38 mV and +3.68 mV for
hold_switch_bare. The dummies halve the pedestal rather than cancel it,
because the 100 kOhm resistor on the input side sends most of the channel
charge to the hold capacitor, while a half-size dummy takes back only half of
it. With the dummies the pedestal's magnitude reaches 1.94 mV at ff_hot and
VDD 3.3 V, and no row limits it, for the reason given under the derivations.
The hold switch's on-resistance has 2.4% of margin at ss_cold. Its size was
chosen by schematic runs that are not kept in the project, as the smallest
tried that meets the on-resistance row.

The extracted wiring adds about 1.28 fF to each 9.25 fF injection unit, which
the injection rows include, since it lies between the same two plates. The
load that injection_bank puts on the summing node, measured by the same bench
with a step on its top plate, is 2.52 pF at ff, 2.96 pF at tt and 3.47 pF at
ss. The plan counts 2.4 pF to 2.9 pF for it, so at capacitor high the
summing node carries about 0.6 pF more than the noise budget assumed, about
4% of its 16 pF.

Two figures agree with arithmetic on the kit's model. The LSB charge at ss_hot of 8.76 fC is
(11.24 fF + 1.28 fF) × 0.7 V, the kit's capacitance at capacitor high plus
the extracted wiring. Bit 2 of feedback_bank reads 2.10 pF at tt, four units
of 0.500 pF from the kit's model plus 26 fF of extracted wiring each.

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
