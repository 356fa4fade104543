# The VBN unit at half supply runs high

Seen in the bias block's own configuration (signoff run signoff/haarfa_bias.toml) from the first run on its drawn layout, and on its schematic before: one 20/4 um NMOS on VBN with its drain at VDD/2 carries 11.16, 10.81 and 11.43 uA at tt, slow_cold and fast_hot, against the 9.3 to 10.7 uA of the row bias_unit. The 40/1 um PMOS unit on VBP reads 9.92 to 10.26 uA.

Cause: the reference diode XNREF sits at a VDS equal to its own VGS, 0.21 to 0.34 V, and at 10 uA a 20/4 um device is near weak inversion, where its current rises by 8 to 14% from that VDS to 0.6 V. The cascoded copies that set VBP and VBPC sit at the reference's VDS and are exact. The VBN copies in the other blocks sit wherever their loads put them, by a schematic .op of the amplifier at the three corners (source CM VDD/2, 2026-12-25): XNEB of the adapter at 0.10 to 0.44 V, the CMFB tail XNT at 0.19 to 0.47 V, the load bias XNLB at 0.44 to 0.83 V and the boost threshold XNTU at 0.05 to 0.07 V. No VDS of the reference suits them all, and a reference raised to 0.6 V would need a level shift (a new loop) and leave the first two low.

Attempts, with the 8 pF lag capacitor in place. The unit's figures come from a deck of the bias block's schematic alone at the three corners; the amplifier's from signoff sim with the widths written into the merged extraction and the schematic (2026-12-25): the dc bench at the three corners for each attempt, the startup bench at cm 0 at the three corners for the first and at slow_cold and fast_hot for the other two, and the loops bench at slow_cold, fast_hot and ss_cold_low_rlow, cm 0, for the third:

| Attempt | VBN unit at VDD/2, tt / slow_cold / fast_hot | What the amplifier did |
|---|---|---|
| As drawn, reference 20/4 um | 11.16 / 10.81 / 11.43 uA, missed | every row met; least sink current at cm 0 27.0 uA, output CM error 3.4 mV at worst |
| Reference and the two cascoded copies 21.5/4 um, so that the line's unit is exact near VDD/2 | 10.15 / 9.75 / 10.48 uA, met | every VBN copy below mid-supply lost about 10%: the least sink current at cm 0 fell to 21.8 uA (limit 20), the output CM error rose to 7.0 mV, and start-up missed at fast_hot, cm 0, gain 4 (gate CM 15.3 mV off) |
| The same at 21/4 um | 10.47 / 10.08 / 10.78 uA, missed at fast_hot | sink current 23.7 uA, output CM error 5.9 mV, gate CM 13.4 mV off at the same start-up |
| 21.5/4 um, and the two copies below mid-supply (XNEB, XNT) widened by the same factor | 10.15 / 9.75 / 10.48 uA, met | start-up and the sink current came back (27.5 uA), pm_cm 57.6 degrees at ss_cold_low_rlow, but the output CM error read 9.55 mV at fast_hot against 10, because the load bias XNLB, above mid-supply, now gives its design 10 uA and the folding loads moved by 10% |

Not mended. Widening every copy by the reference's factor would restore the amplifier and meet the row, but only because the row's 20/4 um unit would then stand for no device of the amplifier. The row stays open in signoff/pending with the drawn figures.

Not tried: two NMOS lines, VBN from a trimmed diode fed by one more VBP unit, for the copies above mid-supply (the load bias XNLB, whose current the row's reason names, and the start-up timer XNFD), and the present untrimmed line for the copies near the reference's VDS (XNEB, XNT, XNTU and the cascoded copies in the bias block). It adds a bias line to three blocks and the top cell's channels, 10 uA of supply current and a retuning of the CMC diode, since the third attempt shows that the folding loads at their design 60 uA move the output CM error by about 6 mV; it was not started in this issue.
