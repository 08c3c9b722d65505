# Column readout primitives

This repository holds a library of Magic Tcl layout primitives for the SKY130 5 V devices used at 3.3 V (nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and res_xhigh_po), and the reference column channel for flat-panel X-ray readout that is built from them. The channel integrates a pixel's charge in a folded-cascode integrator, samples it before and after the transfer, and drives a loaded output bus. This release holds the primitives: the common-centroid differential pair, the cascode current mirror, the binary-weighted MIM capacitor array, the transmission gate with half-size dummies and the two guard rings, with reference instances of the integrator's feedback and injection banks and of the hold switch.

## Tools

| Tool | Use |
| --- | --- |
| xschem 3.4 | schematics and symbols, and the netlists that both LVS and the layouts read |
| ngspice 45 | benches, on the kit's combined model library |
| Magic 8.3 | layout generators, extraction and Magic's DRC |
| netgen | LVS |
| KLayout and its Python module | the kit's DRC deck, the project's layout check and layout pictures |
| signoff | the project's sign-off command |
| GNU make, Tcl 8.6 | the build and the project's own tests |

The sky130A kit is read from `$PDK_ROOT/sky130A`. The sign-off command `signoff` judges DRC, LVS, extraction and every row of the specification on the extracted netlists. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

## Commands

| Command | What it does |
| --- | --- |
| `make` | builds every netlist and layout from source and runs `signoff run signoff/column.toml` |
| `make check-layout` | runs the project's layout check (closed guard rings, end dummies of pairs and mirrors) on every built GDS |
| `make test` | runs the project's own tests, the layout check and then the same sign-off |

`make test` ends its own tests with a line `N passed, N failed`. CI runs `.ci/run`, which installs what it needs, calls `make test` and prints `signoff/pending`.

## Layout

| Folder | Contents |
| --- | --- |
| layout/primitives | one Magic Tcl generator for each primitive |
| layout/lib | drawing procedures that the generators share |
| layout/reference | the reference instances, each sized from its schematic's netlist |
| xschem | schematics and symbols, one pair for each cell |
| benches | ngspice decks for sign-off |
| signoff | the sign-off configuration, the locked specification and the open items |
| scripts | the layout check |
| doc | primitives, layout check, design review and CI time |
| tests | the project's own tests, with their inputs in tests/cases and planted faults in tests/faults |

Everything under build/ is made from source and is never committed. The locked specification `signoff/column.limits.toml` is a copy of the project's lock and is never edited here.
