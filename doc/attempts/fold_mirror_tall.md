# fold_mirror_ratio_mc, the size that meets the row

Mirror devices one finger of 24 um by 20 um, cascodes 24 um by 2 um, with the reference at MREF[7:0] and the outputs at MA[63:0] and MB[63:0]. The schematic netlist was run by `signoff sim` with `--schematic --samples 40`. The cell was drawn with the generator only to measure its size, and was not taken through DRC or LVS.

| Figure | Value |
| --- | --- |
| mean minus 3σ of fold_signed_pct | −0.82% |
| mean plus 3σ of fold_signed_pct | +0.77% |
| worst corner error, fold_mirror_ratio | 0.15% at ss_hot |
| cell | 132 um by 1343 um |

The row is met only by a mirror 1.34 mm tall, six times the height of the built one, which is more than a channel strip can give one bias mirror. The outputs of 40 uA hold the fold sinks near moderate inversion at the 0.35 V floor, and at 20 um the devices are as long as the kit models them, so only area is left, and the error falls with the square root of the area.
