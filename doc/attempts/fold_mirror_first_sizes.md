# fold_mirror_ratio_mc, first sizes

fold_mirror as first drawn: every device one finger of 8 um by 2 um, cascodes 1 um long, MREF[1:0], MA[15:0] and MB[15:0], in one mirror row and one cascode row. The schematic netlist was run on the present mirror bench, with its sweep from 0.35 V, by `signoff sim` with `--schematic --samples 40` on a configuration that names that netlist.

| Figure | Value |
| --- | --- |
| mean minus 3σ of fold_signed_pct | −7.49% |
| mean plus 3σ of fold_signed_pct | +7.41% |
| worst corner error, fold_mirror_ratio | 0.30% at ss_hot |
| cell | 122 um by 24 um |

The reference of two fingers of 16 um² each sets the error. The row misses by a factor of seven.
