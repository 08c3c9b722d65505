# Second calculations for the pair and mirror benches

The benches benches/pair_offset.sp and benches/mirror_ratio.sp each print a figure that rests on a measure and on sign conventions of their own. The two decks here compute one of those figures again by a different route, so that a factor of two or a swapped sign in a bench shows up as a failed check.

## Running

Both decks read the schematic netlists in build/xschem (`make -f mk/xschem.mk netlists`) and the kit's model library through $PDK_ROOT. Run them from the project's root:

    ngspice -D ngbehavior=hsa -b tests/cases/pair_offset_check.sp
    ngspice -D ngbehavior=hsa -b tests/cases/mirror_ratio_check.sp

Each prints its numbers and a last line with pass or FAIL, and exits with status 0 on a pass and 1 on a failure. `make test` runs both through tests/bench_checks.tcl. A value that can't be computed, such as a measure that finds no crossing, leaves a placeholder that fails the check.

The `-D ngbehavior=hsa` option sets the same compatibility mode as the start-up file that signoff writes. Without it the kit's models draw other mismatch values and give slightly different currents, so the recorded bench figures no longer match and the mirror check fails.

## Input pair offset

pair_offset_check.sp loads the tt_mm section with seed 1, which reproduces the first of signoff's 40 mismatch samples at tt on the schematic. A short sweep of 0.05 mV either side of zero gives the drain-current difference at zero input and its slope, and the offset is estimated as the difference divided by the slope. A full sweep then measures the offset as the bench does. The check passes when the measured offset is within 5% of the estimate and within 0.001 mV of the bench's figure for that sample.

| Quantity | Value |
| --- | --- |
| Drain current of MA at zero input | 29.8165 µA |
| Drain current of MB at zero input | 30.1838 µA |
| Slope of the current difference | −581.1 µS |
| Estimate, difference over slope | −0.6320 mV |
| Offset measured by the sweep | −0.6320 mV |
| Bench figure offset_mv, tt sample 1 | −0.6320 mV |

In this sample MA carries less current at zero input, so gate_a must move below gate_b to balance the pair, and the offset is negative. The slope is the pair's gm, about 19.4 times the 30 µA of each side.

## Mirror ratio

mirror_ratio_check.sp builds the bench's circuit with the same bias branches at tt, 27 °C and VDD 3.0 V, but holds each output at 1.5 V with a plain source and solves one operating point. Its sources take the output current in at their negative terminal, the opposite of the bench's ammeters, and the errors are computed from the printed currents. The check passes when both errors agree with the bench's fold_mid_pct and load_mid_pct within 0.001 percentage points.

| Output | Current | Error from the operating point | Bench figure |
| --- | --- | --- | --- |
| fold_mirror out_a and out_b, each | 40.01478 µA | +0.03694% | fold_mid_pct 0.03694 |
| load_mirror out | 10.00723 µA | +0.07233% | load_mid_pct 0.072326 |

## When the cells change

The bench figures are written into the decks. After a change to input_pair, fold_mirror or load_mirror, take them again from `signoff sim signoff/column.toml pair --schematic --samples 40` (sample 1 at tt) and `signoff sim signoff/column.toml mirror --schematic --corner tt`, and update both the decks and this note.
