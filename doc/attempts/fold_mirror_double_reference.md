# fold_mirror_ratio_mc, a reference of two fingers

This attempt concerns fold_mirror redrawn at the sizes of the OTA's folding sinks, which this release tried and then left: the cascoded 1:8 fold_mirror stays the signed-off cell, because at the OTA's sizes fold_mirror_ratio fails at every corner (see fold_mirror_ota_sizes.md). Every run below used the mirror bench kept beside this record as mirror_ratio_ota_sizes.sp in place of benches/mirror_ratio.sp.

fold_mirror at the OTA's sizes with the reference doubled to MREF[1:0], fed 10 uA so that each finger still carries 5 uA. The outputs stay at MA[12:0] and MB[12:0], every device one finger of 12 um by 4 um, and the reference's source has two degeneration units in parallel. The netlist is fold_mirror_double_reference.spice beside this record. It was run on a working tree before the commit that adds this record by `signoff sim COPY mirror --schematic --samples 40 --at reference_fingers=2 -j 2`, where COPY is a copy of signoff/column.toml that takes fold_mirror out of the library's cells and names doc/attempts/fold_mirror_double_reference.spice as its schematic in a [[cell]] entry. The bench's reference_fingers sets the reference current and the units on source_ref.

| Figure | Value |
| --- | --- |
| mean minus 3σ of fold_signed_pct | −20.13% |
| mean plus 3σ of fold_signed_pct | −18.31% |
| σ of fold_mid_pct, outputs at 0.27 V | 0.45% |
| fold_mid_pct at tt without mismatch | −5.00% |
| worst corner error, fold_mirror_ratio | 25.34% at ss_hot |
| gate area | 1344 um² |

The second finger lowers the spread at 0.27 V by about 28% against the mirror at the OTA's sizes. The error without mismatch is that of the mirror at the OTA's sizes at every corner, since each device carries the same current at the same voltages, and the outputs in the triode region still set the row's figure.
