# Output CM loop margin at the cold, low-supply crossing

Seen in `make crossings` on commit c6bcb84 (every block drawn, the merged extraction): the output CM loop's phase margin read 54.5 degrees at ss_cold_low_rlow, cm 0, in both gains, against the design's own 55-degree bound (the specification's 50 holds). It read 60.2 degrees there before the blocks other than the core were drawn.

Cause: the loop's phase is still recovering from the lag of its slow path at the crossover. The slow path (the folding sinks behind 1 MOhm and 4 pF plus the sinks' gates) carries about twenty times the transconductance of the fast path, so its lag-lead zero sits about twenty times above its pole. With rppd and MIM at their low ends that pole moves up, and the loop gain at ss_cold_low_rlow read -126 degrees at the 1.06 MHz crossover, -117 at 2 MHz and -110 at 5 MHz: the lag still took about 15 degrees at the crossover.

Attempts, each one run of the loops bench at ss_cold_low_rlow, cm 0, gain 2 (signoff sim with the variant written into the merged extraction and the schematic, 2026-12-25):

| Change | f_cm | pm_cm | pm_dm |
|---|---|---|---|
| None (4 pF lag capacitor) | 1.057 MHz | 54.5 deg | 54.1 deg |
| Sense lead capacitors 1 to 1.5 pF | 1.055 MHz | 54.6 deg | 53.3 deg |
| CMFB tail 40 to 30 uA | 0.825 MHz | 50.2 deg | 54.1 deg |
| Fast path 6/2 to 5/2 um | 0.926 MHz | 45.9 deg | 54.1 deg |
| Lag capacitor 6 pF | 1.050 MHz | 56.6 deg | 54.1 deg |
| Lag capacitor 8 pF | 1.045 MHz | 58.5 deg | 54.1 deg |

A lower crossover loses margin here, because the lag's residue grows as the crossover comes down towards the zero. The lag capacitor acts on the slow path alone, which leaves the crossover and the differential loop where they were.

Fix: the lag capacitor XCCS is 8 pF (74 x 74 um), drawn in the folded cascode's capacitor row, which makes the block 22 um taller. With it, the cm_step bench at ff_hot_high_rhigh in gain 4 read 475.0 ns against 474.9 before, and the start-up bench still reached its working point at ss_cold_high. The figures of the drawn capacitor are in doc/crossings.md and the README.
