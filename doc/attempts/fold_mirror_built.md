# fold_mirror_ratio_mc, sizes as built

fold_mirror as built in this release: mirror devices one finger of 24 um by 11.5 um, cascodes 24 um by 2 um, MREF[1:0], MA[15:0] and MB[15:0], first in five mirror rows and one cascode row, then redrawn in six mirror rows and two cascode rows so that both outputs share the row ends. Runs: `signoff sim signoff/column.toml mirror --schematic --samples 40` and the same on the extracted layout without `--schematic`.

| Figure | Schematic | Extracted |
| --- | --- | --- |
| mean minus 3σ of fold_signed_pct | −1.64% | −1.44% in five rows, −1.60% in six |
| mean plus 3σ of fold_signed_pct | +1.51% | +1.61% in five rows, +1.65% in six |
| worst corner error, fold_mirror_ratio | 0.25% at ss_hot | 0.25% at ss_hot |
| cell | 132 um by 164 um in five rows, 119 um by 218 um in six | |

Both drawings come from the same schematic, so the two extracted spreads are two estimates of one spread from 40 samples each.

This is the best figure of a cell that the channel can hold.
