# fold_mirror_ratio_mc, without degeneration

This attempt concerns fold_mirror redrawn at the sizes of the OTA's folding sinks, which this release tried and then left: the cascoded 1:8 fold_mirror stays the signed-off cell, because at the OTA's sizes fold_mirror_ratio fails at every corner (see fold_mirror_ota_sizes.md). Every run below used the mirror bench kept beside this record as mirror_ratio_ota_sizes.sp in place of benches/mirror_ratio.sp.

The devices of fold_mirror at the OTA's sizes, MREF, MA[12:0] and MB[12:0] of 12 um by 4 um, with every source on body instead of its source port. The bench's degeneration units then carry no current, and each output keeps the whole of the swept voltage across its device. The netlist is fold_mirror_undegenerated.spice beside this record. It was run on a working tree before the commit that adds this record by `signoff sim COPY mirror --schematic --samples 40 -j 2`, where COPY is a copy of signoff/column.toml that takes fold_mirror out of the library's cells and names doc/attempts/fold_mirror_undegenerated.spice as its schematic in a [[cell]] entry.

| Figure | Value |
| --- | --- |
| mean minus 3σ of fold_signed_pct | −13.72% |
| mean plus 3σ of fold_signed_pct | −6.59% |
| σ of fold_mid_pct, outputs at 0.27 V | 1.38% |
| fold_mid_pct at tt without mismatch | −3.70% |
| worst corner error, fold_mirror_ratio | 12.24% at ss_hot |
| gate area | 1296 um², as at the OTA's sizes |

At 5 uA a finger the 12 um by 4 um device still needs more than 0.175 V to leave the triode region, so the low end of the sweep reads −9.8% at tt. The mismatch spread at 0.27 V is more than twice that of the degenerated mirror, because nothing now reduces the effect of the threshold mismatch on the current.
