# Gain-4 settling on the extracted core

Seen in the fresh-clone `.ci/run` of 2026-12-25 on the gain-4 circuit (input stage extracted, the rest schematic): settle_g4 read 250.1 ns at slow_cold, cm 0, against 250, and 242 to 243 ns at tt and fast_hot, cm 0. The schematic of the same circuit settled in 188 ns at tt, cm 0.

Cause: gain 4 has a feedback factor of 1/5, so the differential loop crosses over at 4.0 to 4.8 MHz against 6.3 to 7.7 in gain 2, and a first-order approach alone would take about 7 time constants, 240 ns, to reach 0.1%. Its settling relied on a small overshoot. The extracted gates carry about 0.4 pF of wiring each, which lowered pm_dm at cm 0 from 68.6 to 65.6 degrees (tt) and raised the first overshoot from 1.4% to 3.3% of the step; the ring's second lobe then reached 0.15%, outside the 0.1% band, until about 245 ns.

Fix: the nulling resistor in series with Cc went from 2 to 3 kOhm, which moves the compensation zero down to about 30 MHz and adds 8 to 12 degrees of phase at the crossover in both gains. In signoff sim runs of step and loops at the three corners, cm 0 and 1, both gains, extracted core (2026-12-25): gain 4 settled in 183 to 211 ns with the second lobe at most 0.22 of the band, gain 2 in 121 to 159 ns, and pm_dm read 66.4 degrees at worst. A 2.5 kOhm trial gave 191 to 211 ns in gain 4 and 145 to 188 in gain 2 with pm_dm of 62.5 at worst. Halved Cc is still caught: pm_dm read 42.6 degrees at fast_hot, cm 0, with the planted patch.
