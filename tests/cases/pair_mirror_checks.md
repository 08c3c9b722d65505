# Second routes for the pair and mirror benches

The benches benches/pair_offset.sp and benches/mirror_ratio.sp each print a figure that rests on a measure and on sign conventions of their own. The two decks here compute one of those figures again by a different route. tests/bench_checks.tcl runs each bench exactly as sign-off runs it, through `signoff sim signoff/column.toml BENCH --schematic`, reads the figure from that run's log, runs the deck beside it, and fails when the two disagree. No figure is copied into a deck, so a factor of two or a swapped sign in a bench shows up as a failed check.

## Running

`make test` runs the checks with the other own tests. To run them alone, build the schematic netlists (`make netlists`) and run `tclsh tests/bench_checks.tcl` from the project's root. The decks read the netlists in build/xschem and the kit's model library through $PDK_ROOT, and run with `-D ngbehavior=hsa`, the compatibility mode of the start-up file that signoff writes. Without it the kit's models draw other mismatch values.

A check fails when the bench run leaves no log, when a figure is missing from either side, and when a line of the form `name = value` holds no number.

## Input pair offset

pair_offset_check.sp loads the tt_mm section with seed 1, which reproduces the first of signoff's mismatch samples at tt on the schematic. It holds gate_b at VREF and moves gate_a alone by 0.05 mV either side, where the bench splits its drive between the two gates. The offset is estimated as the drain-current difference at zero input divided by its slope. The check passes when the bench's offset_mv for sample 1 lies within 1% of the estimate, which the two routes meet to about 0.003%.

| Quantity | Value |
| --- | --- |
| Drain current of MA at zero input | 29.8165 µA |
| Drain current of MB at zero input | 30.1838 µA |
| Slope of the current difference | −581.1 µS |
| Estimate, difference over slope | −0.63205 mV |
| Bench figure offset_mv, tt sample 1 | −0.63203 mV |

In this sample MA carries less current at zero input, so gate_a must move below gate_b to balance the pair, and the offset is negative. The slope is the pair's gm, about 19.4 times the 30 µA of each side.

## Mirror ratio

mirror_ratio_check.sp builds the bench's circuit with the same bias branches at tt, 27 °C and VDD 3.0 V, but holds each output at 1.5 V with a plain source and solves one operating point. Its sources take the output current in at their negative terminal, the opposite of the bench's ammeters, and the errors are computed from the printed currents against the cells' own ratios. The check takes the fold output of larger error, as the bench does, and passes when both errors agree with the bench's fold_mid_pct and load_mid_pct within 0.001 percentage points.

| Output | Current | Error from the operating point | Bench figure |
| --- | --- | --- | --- |
| fold_mirror out_a and out_b, each | 40.00751 µA | +0.01879% | fold_mid_pct 0.01879 |
| load_mirror out | 10.00043 µA | +0.00429% | load_mid_pct 0.00429 |

## Deliberate test bugs

Two patches in this folder are deliberate test bugs. tests/bench_checks.tcl applies each to a copy of the benches and the sign-off configuration, and the check must fail on the copy.

| Patch | Change to the bench | Check that must fail |
| --- | --- | --- |
| bench_pair_sign.patch | swaps the signs of both gate drives of the pair bench | offset_mv against the estimate |
| bench_mirror_ratio.patch | takes the fold outputs against four reference units in place of eight | fold_mid_pct against the operating point |
