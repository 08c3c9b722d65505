# fold_mirror_ratio_mc, four times the area

This attempt concerns fold_mirror redrawn at the sizes of the OTA's folding sinks, which this release tried and then left: the cascoded 1:8 fold_mirror stays the signed-off cell, because at the OTA's sizes fold_mirror_ratio fails at every corner (see fold_mirror_ota_sizes.md). Every run below used the mirror bench kept beside this record as mirror_ratio_ota_sizes.sp in place of benches/mirror_ratio.sp.

Every device of fold_mirror widened to one finger of 48 um by 4 um, four times the area at the OTA's sizes, with the reference at MREF, the outputs at MA[12:0] and MB[12:0] and the OTA's degeneration. The netlist is fold_mirror_wide.spice beside this record. It was run on a working tree before the commit that adds this record by `signoff sim COPY mirror --schematic --samples 40 -j 2`, where COPY is a copy of signoff/column.toml that takes fold_mirror out of the library's cells and names doc/attempts/fold_mirror_wide.spice as its schematic in a [[cell]] entry. The cell was not drawn.

| Figure | Value |
| --- | --- |
| mean minus 3σ of fold_signed_pct | −10.66% |
| mean plus 3σ of fold_signed_pct | −7.61% |
| σ of fold_mid_pct, outputs at 0.27 V | 0.65% |
| fold_mid_pct at tt without mismatch | −1.92% |
| worst corner error, fold_mirror_ratio | 13.54% at ss_hot |
| gate area | 5184 um² |

The wider devices run at a lower overdrive, so the outputs come nearer saturation and the low end of the sweep reads −9.0% at tt. The spread at 0.27 V does not fall, because the lower overdrive raises each device's gm/Id about as much as the larger area lowers its threshold mismatch.
