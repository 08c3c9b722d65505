# Column readout primitives

This repository holds a library of Magic Tcl layout primitives for the SKY130 5 V devices used at 3.3 V (nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and res_xhigh_po), and the reference column channel for flat-panel X-ray readout that is built from them. The channel integrates a pixel's charge in a folded-cascode integrator, samples it before and after the transfer, and drives a loaded output bus. This release holds the primitives: the common-centroid differential pair, the cascode current mirror, the binary-weighted MIM capacitor array, the transmission gate with half-size dummies and the two guard rings, with reference instances of the integrator's feedback and injection banks and of the hold switch, the integrator's folded-cascode OTA, and the integrator itself with its feedback and injection banks, reset switch and injection drivers, each drawn whole from the primitives. The integrator's settling and linearity are judged on its extracted netlist with a bench load in place of the sample-and-hold stage, which is not built yet.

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

The project assumes every tool on PATH and the sky130A kit in `$PDK_ROOT/sky130A`. The Makefile and `.ci/run` take `PDK_ROOT` from the environment and default it to `/opt/pdk`, where the project's machines hold the kit. On the project's machines all tools above are installed, and `.ci/run` adds make, Tcl, tcllib and the KLayout Python module where they are missing. Elsewhere, Magic and netgen come from Open Circuit Design, xschem and ngspice from their own project sites, the KLayout Python module from PyPI (`pip install klayout`), and the sky130A kit from open_pdks, built with Magic's device generators in `libs.tech/magic`. The sign-off command `signoff` belongs to the project's machines and is not part of this repository.

## Sign-off and exit status

`signoff` judges DRC, LVS, extraction and every row of the specification on the extracted netlists. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

| Last line | Meaning | Exit status of `signoff` and `make` |
| --- | --- | --- |
| `SIGNOFF PASS` | every check passed | 0 |
| `SIGNOFF OPEN` | everything that failed is on the list of open items in `signoff/pending` | 0 |
| `SIGNOFF FAIL` | a check failed that is not on the list | 1, and make stops with an error |
| `SIGNOFF ERROR` | the configuration could not be read | 2, and make stops with an error |

So `make` and `make test` succeed on an open sign-off. Read the last line and `signoff/pending` to see what is not signed off yet.

## Commands

| Command | What it does |
| --- | --- |
| `make` | builds every netlist and layout from source and runs `signoff run signoff/column.toml` |
| `make check-layout` | runs the project's layout check (cell name and class, closed guard rings, end dummies of pairs and mirrors on the body net) on every built GDS |
| `make layout-check-tests` | runs the layout check's own tests on small planted layouts and on every built GDS |
| `make coupling` | extracts input_pair, fold_mirror and load_mirror and compares the couplings of each matched pair of nets |
| `make sizing` | runs the integrator's sizing study and rewrites `doc/sizing.rst` and `sizing/sizes.spice` |
| `make folding` | sizes and runs three ways of folding the OTA and rewrites `doc/folding.rst`; it runs outside CI |
| `make row-timing` | times one row window of the sized OTA in its integrator at tt and ss hot, for the CI projection in `doc/ci.rst` |
| `make test` | runs the project's own tests, the layout check and then the same sign-off |

`make test` ends its own tests with a line `N passed, N failed`. Every suite runs even when an earlier one failed, and each suite exits with status 1 when one of its tests fails, so a suite's own target such as `make coupling` or `make layout-check-tests` fails with it. Among them it runs the sizing study again into build/ and fails when the committed page or sizes file differs from that run, so both must be rewritten with `make sizing` and committed whenever the study's sources change. It also writes the schematics of the OTA and of input_pair again from the sizes file with `xschem/from_sizes.tcl` and fails when a committed schematic differs. The study runs two ngspice processes at a time unless `SIZING_JOBS` says otherwise. CI runs `.ci/run`, which installs what it needs, calls `make test` and prints `signoff/pending`.

## Calling a primitive

Each primitive is a Tcl procedure in the `column` namespace that takes a cell name and a dictionary of parameters, draws the cell in Magic and returns a dictionary that holds its ports. Parameters left out keep their defaults, and a request that the generator cannot draw is refused with an error before anything is painted. The script below draws an NMOS pair of your own inside a p-tap ring and writes its GDS. Save it as `my_pair.tcl` in the project's root and run it there:

```sh
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
rm -f build/example/my_pair.gds
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc my_pair.tcl
test -s build/example/my_pair.gds
```

The kit's magicrc finds the technology file through `PDK_ROOT`. When it cannot load the sky130A technology it ends Magic with exit status 0 before the script runs, so the last line fails the run when no GDS was written. An error in the script, such as a refused parameter, ends Magic with exit status 1, as `layout/make_cell.tcl` does. In Magic's console, started with the same rcfile from the project's root, type the lines inside the braces of `catch` and the cell opens in the layout window. `make test` runs this example as written here.

```tcl
set status [catch {
    source layout/lib/draw.tcl
    foreach file [lsort [glob layout/primitives/*.tcl]] {
        source $file
    }
    set pair [column::diffpair my_pair_core {type n w 4 l 2 fingers 8 rows 2}]
    column::reference_cell my_pair $pair ptap {gate_a gate_b drain_a drain_b source}
    puts "my_pair ports: [lsort [dict keys [dict get $pair ports]]]"
    column::write_gds my_pair build/example/my_pair.gds
} message]
if {$status} {
    puts stderr "my_pair: $message"
    exit 1
}
quit -noprompt
```

The parameters of each primitive and the requests that it refuses are listed in `doc/primitives.rst`.

## Layout

| Folder | Contents |
| --- | --- |
| layout/primitives | one Magic Tcl generator for each primitive |
| layout/lib | drawing procedures that the generators share |
| layout/reference | the reference instances, each sized from its schematic's netlist |
| layout/blocks | blocks drawn from the primitives, each sized from its schematic's netlist |
| xschem | schematics and symbols, one pair for each cell, and the script that writes the OTA's and its primitives' schematics from the sizes file |
| benches | ngspice decks for sign-off |
| sizing | the integrator's sizing study, its decks, its choices and the sizes file that it writes |
| signoff | the sign-off configuration, the locked specification and the open items |
| scripts | the layout check |
| doc | primitives, OTA, integrator, layout check, design review, sizing study, folding schemes and CI time |
| tests | the project's own tests, with their inputs in tests/cases and planted faults in tests/faults |

Everything under build/ is made from source and is never committed. The locked specification `signoff/column.limits.toml` is a copy of the project's lock and is never edited here.
