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
every block of the amplifier. The table is the one that the run of 2026-12-25 on commit c6bcb84 printed
(signoff sim, every block extracted from its layout with its fingers merged, the wires between the blocks
estimated), with the worst figure over the six crossings. It took 22 minutes on 8 cores. The typical-corner
gain rows of both gains are also evaluated there and miss, as they must away from tt, and the table leaves
them out: their figures at the crossings are the gains that function_gain and function_gain_g4 hold.

Five rows miss. The full-swing THD misses -70 dBc at the two hot crossings with a 1.08 V supply, in both
gains. Gain 4's settling misses 250 ns at ff_hot_high_rhigh (257.3 ns at cm 1). The design's own 55-degree
bound on the output CM loop's phase margin is missed at ss_cold_low_rlow, cm 0, by 0.5 degrees in both
gains (54.5 degrees), while the specification's 50 degrees holds; before the blocks other than the core
were drawn it read 60.2 degrees there. signoff/pending keeps all three open (swing_thd_hot_low_supply,
settle_g4_crossings and pm_cm_margin_crossings).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop differential gain at every corner, 1 kOhm sources included | at least 1.9, at most 2.1 | 1.9511 | V/V | ss_cold_low_rlow cm=1 | 1.9511 | 2.0393 | met |
| 0.1% settling of a 0.8 Vppd output step | at most 250 | 221.17 | ns | ff_hot_high_rhigh cm=1 | 158.09 | 221.17 | met |
| Closed-loop gain change, peak to peak, source common mode 0 V to VDD | at most 0.3 | 0.021213 | % | fs_hot_low | 0.0050495 | 0.021213 | met |
| Phase margin of the differential loop | at least 50 | 54.085 | deg | ss_cold_low_rlow cm=0 | 54.085 | 65.472 | met |
| Phase margin of the input common-mode adapter loop, 1 kOhm sources | at least 50 | 62.179 | deg | ss_cold_high cm=1 | 62.179 | 93.056 | met |
| Phase margin of the output common-mode loop | at least 50 | 54.456 | deg | ss_cold_low_rlow cm=0 | 54.456 | 65.948 | met |
| Working point reached after power-down is released, no stuck state | at least 1 | 1 |  | ss_cold_high cm=0 | 1 | 1 | met |
| Supply current with PD high | at most 1 | 0.87129 | uA | ff_hot_high_rhigh cm=0 | 0.00012276 | 0.87129 | met |
| Current into either input pin with PD high | at most 1 | 0.82026 | uA | ff_hot_high_rhigh cm=1 | 1.3125e-05 | 0.82026 | met |
| Output common mode against VDD/2, worst over the source common-mode sweep | at most 10 | 5.9251 | mV | sf_cold_low | 2.9669 | 5.9251 | met |
| VDS - VDSAT of the adapter sinks, source common mode 0 V | at least 30 | 185.63 | mV | ff_hot_low | 185.63 | 284.84 | met |
| VDS - VDSAT of the adapter sinks, source common mode VDD | at least 30 | 53.866 | mV | fs_hot_low | 53.866 | 106.27 | met |
| Least adapter sink current, source common mode 0 V | at least 20 | 33.043 | uA | sf_cold_low | 33.043 | 44.593 | met |
| Recovery to 0.2 mV of Vod after a source-CM step of VDD in 10 ns, the worse edge | at most 1000 | 422.72 | ns | ff_hot_high_rhigh | 297.36 | 422.72 | met |
| THD, 1.6 Vppd at 10 kHz, source common mode held fixed, transistors | at most -70 | -63.926 | dBc | ff_hot_low cm=1 | -98.636 | -63.926 | missed |
| Phase margin of the output common-mode loop, the design's own bound | at least 55 | 54.456 | deg | ss_cold_low_rlow cm=0 | 54.456 | 65.948 | missed |
| Closed-loop differential gain at every corner in gain 4, 1 kOhm sources included | at least 3.8, at most 4.2 | 3.8403 | V/V | ss_cold_low_rlow cm=1 g4=1 | 3.8403 | 4.1342 | met |
| 0.1% settling of a 0.8 Vppd output step in gain 4 | at most 250 | 257.29 | ns | ff_hot_high_rhigh cm=1 g4=1 | 179.72 | 257.29 | missed |
| Closed-loop gain change in gain 4, peak to peak, source common mode 0 V to VDD | at most 0.3 | 0.014069 | % | ff_hot_high_rhigh g4=1 | 0.0011969 | 0.014069 | met |
| Phase margin of the differential loop in gain 4 | at least 50 | 59.203 | deg | ss_cold_low_rlow cm=0 g4=1 | 59.203 | 71.74 | met |
| Phase margin of the input common-mode adapter loop in gain 4, 1 kOhm sources | at least 50 | 58.298 | deg | ss_cold_high cm=0.5 g4=1 | 58.298 | 86.039 | met |
| Phase margin of the output common-mode loop in gain 4 | at least 50 | 54.491 | deg | ss_cold_low_rlow cm=0 g4=1 | 54.491 | 65.996 | met |
| Phase margin of the output common-mode loop in gain 4, the design's own bound | at least 55 | 54.491 | deg | ss_cold_low_rlow cm=0 g4=1 | 54.491 | 65.996 | missed |
| Working point reached after power-down is released in gain 4, no stuck state | at least 1 | 1 |  | ss_cold_high cm=0 g4=1 | 1 | 1 | met |
| Supply current with PD high and G4 high | at most 1 | 0.8667 | uA | ff_hot_high_rhigh cm=0 g4=1 | 0.00012235 | 0.8667 | met |
| Current into either input pin with PD high and G4 high | at most 1 | 0.82126 | uA | ff_hot_high_rhigh cm=1 g4=1 | 1.3105e-05 | 0.82126 | met |
| Output common mode against VDD/2 in gain 4, worst over the source common-mode sweep | at most 10 | 5.9305 | mV | sf_cold_low g4=1 | 3.0223 | 5.9305 | met |
| VDS - VDSAT of the adapter sinks in gain 4, source common mode 0 V | at least 30 | 185.67 | mV | ff_hot_low g4=1 | 185.67 | 286.3 | met |
| VDS - VDSAT of the adapter sinks in gain 4, source common mode VDD | at least 30 | 51.838 | mV | ff_hot_low g4=1 | 51.838 | 107.15 | met |
| Least adapter sink current in gain 4, source common mode 0 V | at least 20 | 33.083 | uA | ss_cold_low_rlow g4=1 | 33.083 | 44.652 | met |
| Recovery to 0.2 mV of Vod in gain 4 after a source-CM step of VDD in 10 ns, the worse edge | at most 1000 | 474.9 | ns | ff_hot_high_rhigh g4=1 | 323.45 | 474.9 | met |
| THD in gain 4, 1.6 Vppd at 10 kHz, source common mode held fixed, transistors | at most -70 | -58.928 | dBc | fs_hot_low cm=1 g4=1 | -95.09 | -58.928 | missed |
| Settling to 0.1% of the new Vod after G4 rises or falls, Vid 0.1 V, the worse edge | at most 1000 | 218.78 | ns | sf_cold_low cm=0 | 193.93 | 218.78 | met |
| Gain and output CM right before and after each G4 edge, no stuck state | at least 1 | 1 |  | ss_cold_high cm=0 | 1 | 1 | met |

The full-swing THD read, at source CM 0, VDD/2 and VDD:

| Crossing | Gain 2, cm 0 | cm 0.5 | cm 1 | Gain 4, cm 0 | cm 0.5 | cm 1 |
|---|---|---|---|---|---|---|
| ss_cold_high | -98.6 dBc | -98.4 dBc | -98.2 dBc | -95.0 dBc | -95.1 dBc | -95.1 dBc |
| ff_hot_low | -65.3 dBc | -64.5 dBc | -63.9 dBc | -61.3 dBc | -60.1 dBc | -58.9 dBc |
| ss_cold_low_rlow | -84.7 dBc | -83.7 dBc | -82.8 dBc | -82.6 dBc | -80.9 dBc | -79.3 dBc |
| ff_hot_high_rhigh | -81.8 dBc | -81.4 dBc | -81.2 dBc | -77.4 dBc | -77.2 dBc | -76.4 dBc |
| sf_cold_low | -82.5 dBc | -81.6 dBc | -80.8 dBc | -79.0 dBc | -77.4 dBc | -75.8 dBc |
| fs_hot_low | -65.5 dBc | -64.6 dBc | -64.0 dBc | -61.6 dBc | -60.2 dBc | -58.9 dBc |

At 105 C and 1.08 V the outputs swing to within 0.14 V of each rail and the first-stage output O1 comes
close to both of its cascodes' limits (doc/notes/full-swing-at-hot-low-supply.md, with the attempts). Gain
4 reads 3 to 5 dB worse than gain 2, about the 4.4 dB by which its loop gain is lower (feedback factor 1/5
against 1/3); no run split that difference further.

The 0.1% settling of the 0.8 Vppd step, at source CM 0, VDD/2 and VDD:

| Crossing | Gain 2, cm 0 | cm 0.5 | cm 1 | Gain 4, cm 0 | cm 0.5 | cm 1 |
|---|---|---|---|---|---|---|
| ss_cold_high | 165 ns | 168 ns | 171 ns | 222 ns | 225 ns | 225 ns |
| ff_hot_low | 208 ns | 210 ns | 209 ns | 226 ns | 241 ns | 249 ns |
| ss_cold_low_rlow | 184 ns | 160 ns | 163 ns | 207 ns | 211 ns | 205 ns |
| ff_hot_high_rhigh | 214 ns | 213 ns | 210 ns | 244 ns | 256 ns | 262 ns |
| sf_cold_low | 171 ns | 174 ns | 176 ns | 229 ns | 230 ns | 185 ns |
| fs_hot_low | 210 ns | 209 ns | 172 ns | 230 ns | 245 ns | 250.3 ns |

Gain 4 settles most slowly at the hot crossings, where its loop crosses over at 3.2 to 3.7 MHz against 4.8
to 6.0 MHz at the cold ones. The causes and the attempts are in
doc/notes/gain-4-settling-on-the-extracted-core.md.

Figures that no row judges, from the same run:

| Figure | Gain 2 | Gain 4 | Where |
|---|---|---|---|
| Gain at the cold, low-rppd crossing (design review R8, R14 and R26) | 1.9511 V/V | 3.8403 V/V | ss_cold_low_rlow cm 1 |
| Gain at the hot, high-rppd crossing | 2.0393 V/V | 4.1342 V/V | ff_hot_high_rhigh cm 1 |
| Gate CM against VREF, 20 us after power-down ends | -12.4 and +13.4 mV | -11.5 and +13.5 mV | ff_hot_low cm 0, ff_hot_high_rhigh cm 1 |
| Output CM against VDD/2 at the end of the startup bench | 6.0 mV | 6.0 mV | ff_hot_high_rhigh |
| Peak Vod error of cm_step | 4.7 mV | 5.3 mV | ss_cold_high |
| Output CM excursion of cm_step | 44.7 mV | 51.9 mV | ss_cold_low_rlow |

The mode bench, which toggles G4 from low to high and back, settled within 223.6 ns of either edge
(sf_cold_low, cm 0) and found the gain and the output CM right in every case.

pm_dm at the cold, low-rppd crossing is 55.5 degrees at cm 0 in gain 2 and 59.8 in gain 4, the least
margins of the differential loop. The gate CM error is limited to 15 mV by the startup bench, and its range
over the source common mode is explained in notes/gate-cm-error-of-the-adapter.md.
