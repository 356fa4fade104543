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

`make crossings` runs step, dc, loops, startup, cm_step and swing once at each of them, at cm 0, 0.5 and 1
where the bench takes a source common mode, without mismatch samples. These benches hold every block of the
amplifier. The table is the one that the run of 2026-12-25 printed (signoff sim, the input stage extracted
from its layout, the other blocks from their schematics), with the worst figure over the six crossings.
The typical-corner gain row (1.99 to 2.01 V/V) is also evaluated there and misses, as it must away from
tt, and the table leaves it out: its figure at the crossings is the gain that function_gain holds. The
full-swing THD row misses at the two hot crossings with a 1.08 V supply, and signoff/pending keeps that
case open.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
| Closed-loop differential gain at every corner, 1 kOhm sources included | at least 1.9, at most 2.1 | 1.9513 | V/V | ss_cold_low_rlow cm=1 | 1.9513 | 2.0394 | met on the schematic |
| 0.1% settling of a 0.8 Vppd output step | at most 250 | 203.71 | ns | ff_hot_high_rhigh cm=1 | 145.79 | 203.71 | met on the schematic |
| Closed-loop gain change, peak to peak, source common mode 0 V to VDD | at most 0.3 | 0.012672 | % | fs_hot_low | 0.0030218 | 0.012672 | met on the schematic |
| Phase margin of the differential loop | at least 50 | 56.702 | deg | ss_cold_low_rlow cm=0 | 56.702 | 66.586 | met on the schematic |
| Phase margin of the input common-mode adapter loop, 1 kOhm sources | at least 50 | 55.68 | deg | sf_cold_low cm=1 | 55.68 | 92.331 | met on the schematic |
| Phase margin of the output common-mode loop | at least 50 | 58.161 | deg | ss_cold_low_rlow cm=0 | 58.161 | 64.884 | met on the schematic |
| Working point reached after power-down is released, no stuck state | at least 1 | 1 |  | ss_cold_high cm=0 | 1 | 1 | met on the schematic |
| Supply current with PD high | at most 1 | 0.90027 | uA | ff_hot_high_rhigh cm=0 | 0.00011724 | 0.90027 | met on the schematic |
| Current into either input pin with PD high | at most 1 | 0.85051 | uA | ff_hot_high_rhigh cm=1 | 4.1858e-06 | 0.85051 | met on the schematic |
| Output common mode against VDD/2, worst over the source common-mode sweep | at most 10 | 7.7558 | mV | ss_cold_low_rlow | 0.09586 | 7.7558 | met on the schematic |
| VDS - VDSAT of the adapter sinks, source common mode 0 V | at least 30 | 185.84 | mV | ff_hot_low | 185.84 | 286.21 | met on the schematic |
| VDS - VDSAT of the adapter sinks, source common mode VDD | at least 30 | 51.828 | mV | fs_hot_low | 51.828 | 104.46 | met on the schematic |
| Least adapter sink current, source common mode 0 V | at least 20 | 31.8 | uA | sf_cold_low | 31.8 | 44.063 | met on the schematic |
| Recovery to 0.2 mV of Vod after a source-CM step of VDD in 10 ns, the worse edge | at most 1000 | 404.24 | ns | ff_hot_high_rhigh | 280.61 | 404.24 | met on the schematic |
| THD, 1.6 Vppd at 10 kHz, source common mode held fixed, transistors | at most -70 | -64.067 | dBc | ff_hot_low cm=1 | -98.838 | -64.067 | missed on the schematic |
| Phase margin of the output common-mode loop, the design's own bound | at least 55 | 58.161 | deg | ss_cold_low_rlow cm=0 | 58.161 | 64.884 | met on the schematic |

The full-swing THD read, at source CM 0, VDD/2 and VDD:

| Crossing | cm 0 | cm 0.5 | cm 1 |
|---|---|---|---|
| ss_cold_high | -98.8 dBc | -98.7 dBc | -98.6 dBc |
| ff_hot_low | -65.1 dBc | -64.4 dBc | -64.1 dBc |
| ss_cold_low_rlow | -84.4 dBc | -83.9 dBc | -83.5 dBc |
| ff_hot_high_rhigh | -81.6 dBc | -81.4 dBc | -81.3 dBc |
| sf_cold_low | -82.2 dBc | -81.7 dBc | -81.4 dBc |
| fs_hot_low | -65.3 dBc | -64.6 dBc | -64.2 dBc |

At 105 C and 1.08 V the outputs swing from 0.14 to 0.94 V, within 0.14 V of each rail, and the first-stage
output O1 swings from 0.37 to 0.58 V, close to both of its cascodes' limits (the NMOS cascode's source sits
at 0.21 V, the PMOS cascode's at 0.76 V). doc/notes/full-swing-at-hot-low-supply.md has the attempts.

Figures that no row judges, from the same run:

| Figure | Worst | Where |
|---|---|---|
| Gain at the cold, low-rppd crossing (design review R8 and R14) | 1.9513 V/V | ss_cold_low_rlow cm 1 |
| Gate CM against VREF, 20 us after power-down ends | -12.8 and +12.7 mV | ff_hot_low cm 0, ff_hot_high_rhigh cm 1 |
| Output CM against VDD/2 at the end of the startup bench | -7.5 mV | ss_cold_low_rlow cm 0 |
| Peak Vod error and output CM excursion of cm_step | 4.8 mV, 53.7 mV | ss_cold_high, ss_cold_low_rlow |

pm_dm at the cold, low-rppd crossing is 56.7 degrees at cm 0, the least margin of the differential loop,
up from 50.4 with the former 1.33 kOhm nulling resistor. The gate CM error is limited to 15 mV by the
startup bench, and its range over the source common mode is explained in
notes/gate-cm-error-of-the-adapter.md.
