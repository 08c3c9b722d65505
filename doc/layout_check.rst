============
Layout check
============

``scripts/check_layout.py`` reads one GDS with KLayout's Python module and
judges the guard rings of every cell with transistors, the end dummies of
every pair and mirror, and the body net of every dummy. ``make check-layout``
runs it on the GDS of every reference instance with the class that
``layout/reference/classes.txt`` states for the cell, and writes one log for
each cell under ``build/check``. ``make test`` runs it too, and two planted
faults in ``signoff/column.toml`` must make it fail.

The check reads the cell's devices from the layout itself. It flattens the
single top cell, extracts nfet_g5v0d10v5, pfet_g5v0d10v5 and MIM capacitors
with KLayout's own netlist extraction, and classifies the cell from the nets
that it finds. It reads no label, so a generator that drew the wrong structure
cannot pass by naming it right. The layer numbers come from the kit's KLayout
layer file under ``$PDK_ROOT``.

Usage
=====

``python3 scripts/check_layout.py [--classes TABLE] CELL.gds`` checks one
file. The top cell must carry the file's name. With a class table, whose lines
each hold a cell's name and its class, the cell must be in the table and land
in the class stated there. A table line that names a cell twice or a class
that does not exist fails the check, as does a missing table.

Classes
=======

Fingers of one type on the same gate and diffusion nets count as one device.
A finger whose source and drain are one net is idle, and an idle finger whose
gate is on that net too is a tied dummy.

.. list-table::
   :header-rows: 1

   * - Class
     - Rule
   * - capacitor array
     - MIM capacitors and no transistor
   * - switched capacitor bank
     - MIM capacitors, and every active device is part of a transmission gate
   * - switch
     - no MIM capacitor, and every active device is part of a transmission gate
   * - single device
     - one device type and one device
   * - pair
     - one device type, two gate nets, one source net common to all devices,
       one drain net for each gate net, the two drains distinct, and no gate
       on the source or a drain
   * - mirror
     - one device type, a gate net that drives two or more devices with a
       common source and is also a diffusion net of the cell, and every other
       device stacked on a drain of those devices
   * - amplifier
     - both device types, two devices of one type that form a pair, and no
       transmission gate that would make the cell a switch or a bank
   * - integrator
     - as amplifier, with MIM capacitors and at least one NMOS and one PMOS
       device that join the same two diffusion nets from different gate nets

A transmission gate is a pair of diffusion nets joined by exactly one NMOS
gate net and one PMOS gate net, which differ. Idle devices on a switch's nets
are its compensation dummies. A cell that fits no class fails, and the message
counts what was found.

Checks
======

Every NMOS gate must lie inside a closed loop of p-tap, of local interconnect
and of metal 1, and every PMOS gate inside a closed loop of n-tap, local
interconnect and metal 1. A loop is closed when the merged layer holds a
polygon with a hole around the gate, so a ring broken anywhere, by however
little, fails. Each open layer gives its own finding.

Amplifiers and integrators are judged on their rings and on the body nets of
their dummies. The row-end rule is not applied to them, because they also hold
single devices, drivers and switches whose rows need no end dummies. The pair
and mirror primitives that they place carry the rule in their own reference
cells.

In a pair or a mirror, the gates are grouped into rows by overlapping height,
and the leftmost and rightmost gate of each row must belong to a tied dummy.
The finding names the row, its height and the end.

In every cell, a tied dummy must sit on its body net, the well or substrate
that the taps of its ring join. A dummy whose gate, source and drain are tied
to a net of their own floats. LVS does not see it, because netgen drops a
device whose three terminals share one net.

The check fails, with one line that says why, on a missing or unreadable GDS,
on a GDS with no cell or with several top cells, on a top cell that does not
carry the file's name, on a cell of another class than its table states, on
gates of any other device
than the two 5 V transistors, and on any error of its own. Its last line is
``layout check: pass CELL (class)`` or ``layout check: FAIL CELL`` with the
reason.

Tests
=====

``tests/layout_check.tcl`` builds small layouts with the project's generators
from the scripts in ``tests/cases/layout_*.tcl``, changes them where a case
needs it, and runs the check on each. The cases hold closed rings of both
kinds, gaps of one contact pitch on either side of a ring, gaps in one layer
at a time, pairs and mirrors missing a dummy at either end or in one row only,
cells that fit no class, switches with and without dummies, capacitor arrays,
and a missing, garbled, truncated, empty or two-topped GDS. Further cases run
on the library's own cells. input_pair and fold_mirror are built in a copy of
the tree with the planted patch ``tests/cases/layout_floating_dummy.patch``,
which removes every dummy's vias to the body track, and must fail on their
floating dummies. load_mirror's GDS saved as ``input_pair.gds`` must fail on
its name, and class tables that state a wrong class, leave a cell out, hold
an unknown class, name a cell twice or are missing must fail. Last, the suite
runs the check on every cell of the library with the library's class table.
It exits with status 1 when a case misses, and ``make layout-check-tests``
runs it alone.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - What it changes
   * - ring_gap
     - ``tests/faults/ring_gap.patch``
     - every ring drawn by ``column::ring_loop`` gets a gap of 0.34 um in its
       bottom side
   * - no_dummies
     - ``tests/faults/no_dummies.patch``
     - ``column::diffpair`` draws its rows without the end dummies
