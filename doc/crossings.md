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

`make crossings` runs step, dc, loops and startup once at each of them, at cm 0, 0.5 and 1 where the bench
takes a source common mode, without mismatch samples. These benches hold every block of the amplifier.
The table is the one that the run of 2026-12-25 printed (signoff sim, the input stage extracted from its
layout, the other blocks from their schematics), with the worst figure over the six crossings. Every row
is met. The run's exit status is non-zero only because the typical-corner gain row (1.99 to 2.01 V/V)
is also evaluated there, which the table leaves out: its figure at the crossings is the gain that
function_gain holds.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop differential gain at every corner, 1 kOhm sources included | at least 1.9, at most 2.1 | 1.9019 | V/V | ss_cold_low_rlow cm=0 | 1.9019 | 2.082 | met on the schematic |
| 0.1% settling of a 0.8 Vppd output step | at most 250 | 219.79 | ns | ff_hot_high_rhigh cm=0 | 163.06 | 219.79 | met on the schematic |
| Closed-loop gain change, peak to peak, source common mode 0 V to VDD | at most 0.3 | 0.15948 | % | ff_hot_high_rhigh | 0.023196 | 0.15948 | met on the schematic |
| Phase margin of the differential loop | at least 50 | 50.378 | deg | ss_cold_low_rlow cm=0 | 50.378 | 86.68 | met on the schematic |
| Phase margin of the input common-mode adapter loop, 1 kOhm sources | at least 50 | 56.899 | deg | sf_cold_low cm=1 | 56.899 | 89.596 | met on the schematic |
| Phase margin of the output common-mode loop | at least 50 | 57.669 | deg | ss_cold_low_rlow cm=0 | 57.669 | 64.669 | met on the schematic |
| Working point reached after power-down is released, no stuck state | at least 1 | 1 |  | ss_cold_high cm=0 | 1 | 1 | met on the schematic |
| Supply current with PD high | at most 1 | 0.89392 | uA | ff_hot_high_rhigh cm=0 | 9.3417e-05 | 0.89392 | met on the schematic |
| Current into either input pin with PD high | at most 1 | 0.86169 | uA | ff_hot_high_rhigh cm=1 | 1.292e-06 | 0.86169 | met on the schematic |
| Output common mode against VDD/2, worst over the source common-mode sweep | at most 10 | 7.7958 | mV | ss_cold_low_rlow | 0.22841 | 7.7958 | met on the schematic |
| VDS - VDSAT of the adapter sinks, source common mode 0 V | at least 30 | 186.51 | mV | ff_hot_low | 186.51 | 286.75 | met on the schematic |
| VDS - VDSAT of the adapter sinks, source common mode VDD | at least 30 | 52.567 | mV | fs_hot_low | 52.567 | 105.07 | met on the schematic |
| Least adapter sink current, source common mode 0 V | at least 20 | 31.715 | uA | sf_cold_low | 31.715 | 43.234 | met on the schematic |

Figures that no row judges, from the same run:

| Figure | Worst | Where |
|---|---|---|
| Gain at the cold, low-rppd crossing (design review R8 and R14) | 1.9019 V/V | ss_cold_low_rlow cm 0 |
| Gate CM against VREF, 20 us after power-down ends | -12.9 and +12.9 mV | ff_hot_low cm 0, ff_hot_high_rhigh cm 1 |
| Output CM against VDD/2 at the end of the startup bench | -7.6 mV | ss_cold_low_rlow cm 0 |

pm_dm at the cold, low-rppd crossing is 50.4 degrees at cm 0, the least margin of any loop. The gate CM
error is limited to 15 mV by the startup bench, and its range over the source common mode is
explained in notes/gate-cm-error-of-the-adapter.md.
