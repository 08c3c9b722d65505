# fold_mirror_ratio_mc, longest devices

Mirror devices one finger of 24 um by 20 um, the longest that the kit's nfet_g5v0d10v5 models cover, cascodes 24 um by 2 um, with the reference doubled to MREF[3:0] and the outputs to MA[31:0] and MB[31:0]. The schematic netlist was run by `signoff sim` with `--schematic --samples 40`. The cell was drawn with the generator only to measure its size, and was not taken through DRC or LVS.

| Figure | Value |
| --- | --- |
| mean minus 3σ of fold_signed_pct | −1.05% |
| mean plus 3σ of fold_signed_pct | +0.91% |
| worst corner error, fold_mirror_ratio | 0.20% at ss_hot |
| cell | 132 um by 673 um |

Four times the built cell's area still misses the row.
