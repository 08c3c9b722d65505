# fold_mirror_ratio_mc, the OTA's sizes

This attempt concerns fold_mirror redrawn at the sizes of the OTA's folding sinks, which this release tried and then left: the cascoded 1:8 fold_mirror stays the signed-off cell, because at the OTA's sizes fold_mirror_ratio fails at every corner (see fold_mirror_ota_sizes.md). Every run below used the mirror bench kept beside this record as mirror_ratio_ota_sizes.sp in place of benches/mirror_ratio.sp.

fold_mirror at the sizes of the OTA's folding sinks: MREF, MA[12:0] and MB[12:0], each one finger of nfet_g5v0d10v5 12 um by 4 um, without cascodes, in three mirror rows. The mirror bench feeds 5 uA into in, degenerates each finger's source with one res_xhigh_po unit of the OTA's size, and sweeps both outputs over the folding nodes' range in the OTA widened by 50 mV on each side, from 0.175 V to 0.365 V. The runs were made on a working tree before the commit that adds this record, by `signoff sim signoff/column.toml mirror --schematic --samples 40 -j 2` and by the same command without `--schematic` on the netlist that `signoff extract signoff/column.toml fold_mirror load_mirror` wrote from that layout. The schematic netlist is fold_mirror_ota_sizes.spice beside this record.

| Figure | Schematic | Extracted |
| --- | --- | --- |
| mean minus 3σ of fold_signed_pct | −20.50% | −20.29% |
| mean plus 3σ of fold_signed_pct | −18.07% | −18.04% |
| σ of fold_mid_pct, outputs at 0.27 V | 0.63% | 0.58% |
| fold_mid_pct at tt without mismatch | −5.00% | −5.00% |
| worst corner error, fold_mirror_ratio | 25.34% at ss_hot | 25.34% at ss_hot |
| cell | | 71.6 um by 47.6 um |

Mismatch is not what misses the row. The reference has its drain on its gate, about 1.0 V above its source, while each output keeps only 0.09 V to 0.26 V across its device above about 0.1 V of degeneration. The outputs therefore work in the triode region, and their current follows their own voltage, from −19.1% at 0.175 V to −1.7% at 0.365 V at tt. For the same reason fold_mirror_ratio is missed at every corner.
