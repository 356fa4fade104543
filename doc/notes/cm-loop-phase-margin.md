# Output CM loop with 11 to 40 degrees of margin

Seen in the loops bench at tt (schematic) while the CM loop was being given more DC gain.

Cause: with the whole folding current on CMC the CM transconductance is about 1.5 mS, which puts the CM crossover near 21 MHz (pm_cm 11 to 15 degrees), well above the differential one. The first lag path (100 kOhm into the folding gates) left a lag-lead zero near 2 MHz, and the 0.2 pF lead capacitors across the 50 kOhm sense resistors were smaller than the CMFB pair's gate, so the sense itself lagged by about 6 dB near 8 MHz.

Fix: the slow path is 1 MOhm into 4 pF plus the gates, the fast path carries about 4% of the folding current, and the lead capacitors are 1 pF. The CM loop now crosses near 1.2 MHz with 60 to 63 degrees at tt, slow_cold and fast_hot. The 1 pF leads load the outputs differentially too, which took pm_dm to 49.5 degrees at slow_cold cm 0, mended by the nulling resistor below.

The nulling resistor went from 0.57 to 1.33 kOhm (about 2/gm2), which moved its zero ahead of the output pole: pm_dm was then 57 to 63 degrees at the three corners and 0.1% settling 172 to 176 ns (schematic). With the core extracted and the later changes, the CI run of 2026-12-25 reads 53.7 to 60.4 degrees and 181 to 225 ns.
