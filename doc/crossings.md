# Corner crossings

The three corners of the specification pair slow transistors with the cold end and low supply, and fast
ones with the hot end and high supply. The crossings below are the other combinations that the ranges
allow, and each can hurt a different block: a cold corner at high supply, a hot one at low supply,
passives at the opposite end from the transistors, and the mixed processes at low supply.

| Name | Process | VDD | Temperature | rppd and MIM |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | typical |
| ff_hot_low | ff | 1.08 V | 105 C | typical |
| ss_cold_low_rlow | ss | 1.08 V | -40 C | low (bcs) |
| ff_hot_high_rhigh | ff | 1.32 V | 105 C | high (wcs) |
| sf_cold_low | sf | 1.08 V | -40 C | typical |
| fs_hot_low | fs | 1.08 V | 105 C | typical |

`make crossings` runs step, dc, loops, startup, cm_step, swing and mode once at each of them, in both gains,
at cm 0, 0.5 and 1 where the bench takes a source common mode, without mismatch samples. These benches hold
every block of the amplifier. The table is the one that the run of 2026-12-25 on commit ab182fc printed
(signoff sim, every block extracted from its layout with its fingers merged, the wires between the blocks
estimated), with the worst figure over the six crossings. It took 37 minutes on 8 cores while a `make test`
shared them (22 minutes alone on commit c6bcb84). The typical-corner
gain rows of both gains are also evaluated there and miss, as they must away from tt, and the table leaves
them out: their figures at the crossings are the gains that function_gain and function_gain_g4 hold.

Two rows miss: the full-swing THD misses -70 dBc at the two hot crossings with a 1.08 V supply, in both
gains, and signoff/pending keeps it open (swing_thd_hot_low_supply). On commit c6bcb84 gain 4's settling
also missed at ff_hot_high_rhigh (257.3 ns at cm 1), and the design's own 55-degree bound on the output CM
loop at ss_cold_low_rlow, cm 0 (54.5 degrees). Both are met since the nulling resistor went to 2 kOhm with Cc
at 4.4 pF (243.9 ns) and the CM loop's lag capacitor to 8 pF (59.1 degrees); the attempts are in
notes/gain-4-settling-on-the-extracted-core.md and notes/cm-loop-margin-at-the-cold-low-crossing.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop differential gain at every corner, 1 kOhm sources included | at least 1.9, at most 2.1 | 1.9511 | V/V | ss_cold_low_rlow cm=1 | 1.9511 | 2.0393 | met |
| 0.1% settling of a 0.8 Vppd output step | at most 250 | 209.56 | ns | ff_hot_high_rhigh cm=1 | 149.61 | 209.56 | met |
| Closed-loop gain change, peak to peak, source common mode 0 V to VDD | at most 0.3 | 0.021213 | % | fs_hot_low | 0.0050496 | 0.021213 | met |
| Phase margin of the differential loop | at least 50 | 54.329 | deg | ss_cold_low_rlow cm=0 | 54.329 | 65.769 | met |
| Phase margin of the input common-mode adapter loop, 1 kOhm sources | at least 50 | 62.173 | deg | ss_cold_high cm=1 | 62.173 | 93.19 | met |
| Phase margin of the output common-mode loop | at least 50 | 59.076 | deg | ss_cold_low_rlow cm=0 | 59.076 | 68.854 | met |
| Working point reached after power-down is released, no stuck state | at least 1 | 1 |  | ss_cold_high cm=0 | 1 | 1 | met |
| Supply current with PD high | at most 1 | 0.87129 | uA | ff_hot_high_rhigh cm=0 | 0.00012255 | 0.87129 | met |
| Current into either input pin with PD high | at most 1 | 0.82026 | uA | ff_hot_high_rhigh cm=1 | 1.3138e-05 | 0.82026 | met |
| Output common mode against VDD/2, worst over the source common-mode sweep | at most 10 | 5.9635 | mV | sf_cold_low | 2.9669 | 5.9635 | met |
| VDS - VDSAT of the adapter sinks, source common mode 0 V | at least 30 | 185.63 | mV | ff_hot_low | 185.63 | 284.84 | met |
| VDS - VDSAT of the adapter sinks, source common mode VDD | at least 30 | 53.866 | mV | fs_hot_low | 53.866 | 106.27 | met |
| Least adapter sink current, source common mode 0 V | at least 20 | 33.043 | uA | sf_cold_low | 33.043 | 44.593 | met |
| Recovery to 0.2 mV of Vod after a source-CM step of VDD in 10 ns, the worse edge | at most 1000 | 420.34 | ns | ff_hot_high_rhigh | 296.02 | 420.34 | met |
| THD, 1.6 Vppd at 10 kHz, source common mode held fixed, transistors | at most -70 | -63.994 | dBc | ff_hot_low cm=1 | -98.7 | -63.994 | missed |
| Phase margin of the output common-mode loop, the design's own bound | at least 55 | 59.076 | deg | ss_cold_low_rlow cm=0 | 59.076 | 68.854 | met |
| Closed-loop differential gain at every corner in gain 4, 1 kOhm sources included | at least 3.8, at most 4.2 | 3.8403 | V/V | ss_cold_low_rlow cm=1 g4=1 | 3.8403 | 4.1342 | met |
| 0.1% settling of a 0.8 Vppd output step in gain 4 | at most 250 | 243.91 | ns | ff_hot_high_rhigh cm=1 g4=1 | 192.27 | 243.91 | met |
| Closed-loop gain change in gain 4, peak to peak, source common mode 0 V to VDD | at most 0.3 | 0.014068 | % | ff_hot_high_rhigh g4=1 | 0.0011972 | 0.014068 | met |
| Phase margin of the differential loop in gain 4 | at least 50 | 58.881 | deg | ss_cold_low_rlow cm=0 g4=1 | 58.881 | 71.478 | met |
| Phase margin of the input common-mode adapter loop in gain 4, 1 kOhm sources | at least 50 | 58.281 | deg | ss_cold_high cm=0.5 g4=1 | 58.281 | 86.116 | met |
| Phase margin of the output common-mode loop in gain 4 | at least 50 | 59.087 | deg | ss_cold_low_rlow cm=0 g4=1 | 59.087 | 68.74 | met |
| Phase margin of the output common-mode loop in gain 4, the design's own bound | at least 55 | 59.087 | deg | ss_cold_low_rlow cm=0 g4=1 | 59.087 | 68.74 | met |
| Working point reached after power-down is released in gain 4, no stuck state | at least 1 | 1 |  | ss_cold_high cm=0 g4=1 | 1 | 1 | met |
| Supply current with PD high and G4 high | at most 1 | 0.8667 | uA | ff_hot_high_rhigh cm=0 g4=1 | 0.00012217 | 0.8667 | met |
| Current into either input pin with PD high and G4 high | at most 1 | 0.82126 | uA | ff_hot_high_rhigh cm=1 g4=1 | 1.3105e-05 | 0.82126 | met |
| Output common mode against VDD/2 in gain 4, worst over the source common-mode sweep | at most 10 | 5.9305 | mV | sf_cold_low g4=1 | 3.0223 | 5.9305 | met |
| VDS - VDSAT of the adapter sinks in gain 4, source common mode 0 V | at least 30 | 185.67 | mV | ff_hot_low g4=1 | 185.67 | 286.3 | met |
| VDS - VDSAT of the adapter sinks in gain 4, source common mode VDD | at least 30 | 51.838 | mV | ff_hot_low g4=1 | 51.838 | 107.15 | met |
| Least adapter sink current in gain 4, source common mode 0 V | at least 20 | 33.083 | uA | ss_cold_low_rlow g4=1 | 33.083 | 44.652 | met |
| Recovery to 0.2 mV of Vod in gain 4 after a source-CM step of VDD in 10 ns, the worse edge | at most 1000 | 470.34 | ns | ff_hot_high_rhigh g4=1 | 321.51 | 470.34 | met |
| THD in gain 4, 1.6 Vppd at 10 kHz, source common mode held fixed, transistors | at most -70 | -58.997 | dBc | fs_hot_low cm=1 g4=1 | -95.161 | -58.997 | missed |
| Settling to 0.1% of the new Vod after G4 rises or falls, Vid 0.1 V, the worse edge | at most 1000 | 238.76 | ns | ff_hot_low cm=0 | 187.41 | 238.76 | met |
| Gain and output CM right before and after each G4 edge, no stuck state | at least 1 | 1 |  | ss_cold_high cm=0 | 1 | 1 | met |

The full-swing THD read, at source CM 0, VDD/2 and VDD:

| Crossing | Gain 2, cm 0 | cm 0.5 | cm 1 | Gain 4, cm 0 | cm 0.5 | cm 1 |
|---|---|---|---|---|---|---|
| ss_cold_high | -98.7 dBc | -98.4 dBc | -98.3 dBc | -95.1 dBc | -95.2 dBc | -95.2 dBc |
| ff_hot_low | -65.3 dBc | -64.5 dBc | -64.0 dBc | -61.4 dBc | -60.1 dBc | -59.0 dBc |
| ss_cold_low_rlow | -84.7 dBc | -83.8 dBc | -82.9 dBc | -82.7 dBc | -81.0 dBc | -79.4 dBc |
| ff_hot_high_rhigh | -81.8 dBc | -81.4 dBc | -81.3 dBc | -77.4 dBc | -77.3 dBc | -76.5 dBc |
| sf_cold_low | -82.6 dBc | -81.7 dBc | -80.9 dBc | -79.1 dBc | -77.5 dBc | -75.9 dBc |
| fs_hot_low | -65.6 dBc | -64.7 dBc | -64.1 dBc | -61.7 dBc | -60.3 dBc | -59.0 dBc |

At 105 C and 1.08 V the outputs swing to within 0.14 V of each rail and the first-stage output O1 comes
close to both of its cascodes' limits (doc/notes/full-swing-at-hot-low-supply.md, with the attempts). Gain
4 reads 3 to 5 dB worse than gain 2, about the 4.4 dB by which its loop gain is lower (feedback factor 1/5
against 1/3); no run split that difference further.

The 0.1% settling of the 0.8 Vppd step, at source CM 0, VDD/2 and VDD:

| Crossing | Gain 2, cm 0 | cm 0.5 | cm 1 | Gain 4, cm 0 | cm 0.5 | cm 1 |
|---|---|---|---|---|---|---|
| ss_cold_high | 154 ns | 158 ns | 161 ns | 207 ns | 211 ns | 214 ns |
| ff_hot_low | 197 ns | 201 ns | 204 ns | 207 ns | 223 ns | 232 ns |
| ss_cold_low_rlow | 178 ns | 150 ns | 154 ns | 192 ns | 198 ns | 198 ns |
| ff_hot_high_rhigh | 204 ns | 207 ns | 210 ns | 224 ns | 237 ns | 244 ns |
| sf_cold_low | 159 ns | 164 ns | 167 ns | 214 ns | 218 ns | 210 ns |
| fs_hot_low | 199 ns | 202 ns | 203 ns | 211 ns | 227 ns | 235 ns |

Gain 4 settles most slowly at the hot crossings, where its loop crosses over at 3.5 to 4.0 MHz against 5.2
to 6.4 MHz at the cold ones. The causes and the attempts are in
doc/notes/gain-4-settling-on-the-extracted-core.md.

Figures that no row judges, from the same run:

| Figure | Gain 2 | Gain 4 | Where |
|---|---|---|---|
| Gain at the cold, low-rppd crossing (design review R8, R14 and R26) | 1.9511 V/V | 3.8403 V/V | ss_cold_low_rlow cm 1 |
| Gain at the hot, high-rppd crossing | 2.0393 V/V | 4.1342 V/V | ff_hot_high_rhigh cm 1 |
| Gate CM against VREF, 20 us after power-down ends | -12.4 and +13.4 mV | -11.5 and +13.5 mV | ff_hot_low cm 0, ff_hot_high_rhigh cm 1 |
| Output CM against VDD/2 at the end of the startup bench | 6.0 mV | 6.0 mV | sf_cold_low cm 0 |
| Peak Vod error of cm_step | 5.0 mV | 5.7 mV | ss_cold_high |
| Output CM excursion of cm_step | 49.8 mV | 58.0 mV | ss_cold_low_rlow |

The output CM excursion of cm_step read 44.7 and 51.9 mV on commit c6bcb84, before the CM loop's lag
capacitor went from 4 to 8 pF, which slows the loop's slow path.

The mode bench, which toggles G4 from low to high and back, settled within 238.8 ns of either edge
(ff_hot_low, cm 0) and found the gain and the output CM right in every case.

pm_dm at the cold, low-rppd crossing is 54.3 degrees at cm 0 in gain 2 and 58.9 in gain 4, the least
margins of the differential loop. The gate CM error is limited to 15 mV by the startup bench, and its range
over the source common mode is explained in notes/gate-cm-error-of-the-adapter.md.

## The model at ff, 105 C, 1.08 V

`make model-cases` ran the model bench at tt and at ff_hot_low on half the CM grid (2026-12-26, the circuit
of commit f893d3b, every block extracted); its parameter files are the model's test cases. At ff_hot_low
the model's 0.1% settling read within 2.6% of the transistors' in gain 2 (191.4 against 196.5 ns at cm 0,
the worst) and within 1.6% in gain 4 (203.8 against 207.1 ns at cm 0). Its swept THD read -65.0 dBc in
gain 2 and -60.6 dBc in gain 4, with the adapter out of its holding range below a source CM of 0.09 VDD in
gain 2 (88 of the record's 1000 samples), beside the transistors' fixed-CM -64.0 and -59.0 dBc at source
CM VDD. No row holds these figures there. The model's step-size and grid tests run on the same parameters.
