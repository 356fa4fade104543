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
every block of the amplifier. The table is the one that the run of 2026-12-25 on the landed gain-4 circuit
printed (signoff sim, the input stage extracted from its layout, the other blocks from their schematics),
with the worst figure over the six crossings. The typical-corner gain rows of both gains are also evaluated
there and miss, as they must away from tt, and the table leaves them out: their figures at the crossings
are the gains that function_gain and function_gain_g4 hold.

Three rows miss. The full-swing THD misses -70 dBc at the two hot crossings with a 1.08 V supply, in both
gains, and gain 4's settling passes 250 ns at ff_hot_high_rhigh and fs_hot_low. signoff/pending keeps both
open (swing_thd_hot_low_supply and settle_g4).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop differential gain at every corner, 1 kOhm sources included | at least 1.9, at most 2.1 | 1.9511 | V/V | ss_cold_low_rlow cm=1 | 1.9511 | 2.0393 | met on the schematic |
| 0.1% settling of a 0.8 Vppd output step | at most 250 | 214.29 | ns | ff_hot_high_rhigh cm=0 | 159.6 | 214.29 | met on the schematic |
| Closed-loop gain change, peak to peak, source common mode 0 V to VDD | at most 0.3 | 0.021233 | % | fs_hot_low | 0.0050605 | 0.021233 | met on the schematic |
| Phase margin of the differential loop | at least 50 | 55.527 | deg | ss_cold_low_rlow cm=0 | 55.527 | 66.725 | met on the schematic |
| Phase margin of the input common-mode adapter loop, 1 kOhm sources | at least 50 | 63.221 | deg | ss_cold_high cm=1 | 63.221 | 93.083 | met on the schematic |
| Phase margin of the output common-mode loop | at least 50 | 60.23 | deg | ss_cold_low_rlow cm=0 | 60.23 | 66.361 | met on the schematic |
| Working point reached after power-down is released, no stuck state | at least 1 | 1 |  | ss_cold_high cm=0 | 1 | 1 | met on the schematic |
| Supply current with PD high | at most 1 | 0.88089 | uA | ff_hot_high_rhigh cm=0 | 0.00013275 | 0.88089 | met on the schematic |
| Current into either input pin with PD high | at most 1 | 0.82031 | uA | ff_hot_high_rhigh cm=1 | 1.2044e-06 | 0.82031 | met on the schematic |
| Output common mode against VDD/2, worst over the source common-mode sweep | at most 10 | 5.8019 | mV | ff_hot_high_rhigh | 2.5863 | 5.8019 | met on the schematic |
| VDS - VDSAT of the adapter sinks, source common mode 0 V | at least 30 | 185.67 | mV | ff_hot_low | 185.67 | 284.86 | met on the schematic |
| VDS - VDSAT of the adapter sinks, source common mode VDD | at least 30 | 53.881 | mV | fs_hot_low | 53.881 | 106.31 | met on the schematic |
| Least adapter sink current, source common mode 0 V | at least 20 | 33.102 | uA | sf_cold_low | 33.102 | 44.635 | met on the schematic |
| Recovery to 0.2 mV of Vod after a source-CM step of VDD in 10 ns, the worse edge | at most 1000 | 435.05 | ns | ff_hot_high_rhigh | 304.64 | 435.05 | met on the schematic |
| THD, 1.6 Vppd at 10 kHz, source common mode held fixed, transistors | at most -70 | -64.05 | dBc | ff_hot_low cm=1 | -98.641 | -64.05 | missed on the schematic |
| Phase margin of the output common-mode loop, the design's own bound | at least 55 | 60.23 | deg | ss_cold_low_rlow cm=0 | 60.23 | 66.361 | met on the schematic |
| Closed-loop differential gain at every corner in gain 4, 1 kOhm sources included | at least 3.8, at most 4.2 | 3.8403 | V/V | ss_cold_low_rlow cm=1 g4=1 | 3.8403 | 4.1342 | met on the schematic |
| 0.1% settling of a 0.8 Vppd output step in gain 4 | at most 250 | 262.48 | ns | ff_hot_high_rhigh cm=1 g4=1 | 184.64 | 262.48 | missed on the schematic |
| Closed-loop gain change in gain 4, peak to peak, source common mode 0 V to VDD | at most 0.3 | 0.014108 | % | ff_hot_high_rhigh g4=1 | 0.0011993 | 0.014108 | met on the schematic |
| Phase margin of the differential loop in gain 4 | at least 50 | 59.82 | deg | ss_cold_low_rlow cm=0 g4=1 | 59.82 | 72.133 | met on the schematic |
| Phase margin of the input common-mode adapter loop in gain 4, 1 kOhm sources | at least 50 | 59.433 | deg | ss_cold_high cm=0.5 g4=1 | 59.433 | 86.293 | met on the schematic |
| Phase margin of the output common-mode loop in gain 4 | at least 50 | 60.117 | deg | ss_cold_low_rlow cm=0 g4=1 | 60.117 | 66.283 | met on the schematic |
| Phase margin of the output common-mode loop in gain 4, the design's own bound | at least 55 | 60.117 | deg | ss_cold_low_rlow cm=0 g4=1 | 60.117 | 66.283 | met on the schematic |
| Working point reached after power-down is released in gain 4, no stuck state | at least 1 | 1 |  | ss_cold_high cm=0 g4=1 | 1 | 1 | met on the schematic |
| Supply current with PD high and G4 high | at most 1 | 0.87631 | uA | ff_hot_high_rhigh cm=0 g4=1 | 0.00013025 | 0.87631 | met on the schematic |
| Current into either input pin with PD high and G4 high | at most 1 | 0.82132 | uA | ff_hot_high_rhigh cm=1 g4=1 | 3.1742e-07 | 0.82132 | met on the schematic |
| Output common mode against VDD/2 in gain 4, worst over the source common-mode sweep | at most 10 | 5.8603 | mV | ff_hot_high_rhigh g4=1 | 2.5914 | 5.8603 | met on the schematic |
| VDS - VDSAT of the adapter sinks in gain 4, source common mode 0 V | at least 30 | 185.7 | mV | ff_hot_low g4=1 | 185.7 | 286.33 | met on the schematic |
| VDS - VDSAT of the adapter sinks in gain 4, source common mode VDD | at least 30 | 51.884 | mV | ff_hot_low g4=1 | 51.884 | 107.21 | met on the schematic |
| Least adapter sink current in gain 4, source common mode 0 V | at least 20 | 33.112 | uA | ss_cold_low_rlow g4=1 | 33.112 | 44.67 | met on the schematic |
| Recovery to 0.2 mV of Vod in gain 4 after a source-CM step of VDD in 10 ns, the worse edge | at most 1000 | 492.52 | ns | ff_hot_high_rhigh g4=1 | 331.07 | 492.52 | met on the schematic |
| THD in gain 4, 1.6 Vppd at 10 kHz, source common mode held fixed, transistors | at most -70 | -59.067 | dBc | fs_hot_low cm=1 g4=1 | -95.111 | -59.067 | missed on the schematic |
| Settling to 0.1% of the new Vod after G4 rises or falls, Vid 0.1 V, the worse edge | at most 1000 | 223.62 | ns | sf_cold_low cm=0 | 160.32 | 223.62 | met on the schematic |
| Gain and output CM right before and after each G4 edge, no stuck state | at least 1 | 1 |  | ss_cold_high cm=0 | 1 | 1 | met on the schematic |

The full-swing THD read, at source CM 0, VDD/2 and VDD:

| Crossing | Gain 2, cm 0 | cm 0.5 | cm 1 | Gain 4, cm 0 | cm 0.5 | cm 1 |
|---|---|---|---|---|---|---|
| ss_cold_high | -98.6 dBc | -98.4 dBc | -98.3 dBc | -95.0 dBc | -95.1 dBc | -95.1 dBc |
| ff_hot_low | -65.4 dBc | -64.6 dBc | -64.0 dBc | -61.4 dBc | -60.2 dBc | -59.1 dBc |
| ss_cold_low_rlow | -84.8 dBc | -83.9 dBc | -83.0 dBc | -82.8 dBc | -81.1 dBc | -79.4 dBc |
| ff_hot_high_rhigh | -81.8 dBc | -81.5 dBc | -81.3 dBc | -77.5 dBc | -77.3 dBc | -76.6 dBc |
| sf_cold_low | -82.7 dBc | -81.8 dBc | -80.9 dBc | -79.2 dBc | -77.5 dBc | -76.0 dBc |
| fs_hot_low | -65.6 dBc | -64.8 dBc | -64.2 dBc | -61.7 dBc | -60.3 dBc | -59.1 dBc |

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
