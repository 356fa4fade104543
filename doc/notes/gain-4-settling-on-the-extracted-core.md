# Gain-4 settling on the extracted core

Seen in the fresh-clone `.ci/run` of 2026-12-25 on commit 4f889a5 (input stage extracted, the rest schematic): settle_g4 read 250.1 ns at slow_cold, cm 0, against 250, and 242 to 243 ns at tt and fast_hot, cm 0. The schematic of the same circuit settled in 188 ns at tt, cm 0.

Cause: gain 4 has a feedback factor of 1/5, so the differential loop crosses over at 4.0 to 4.8 MHz against 6.3 to 7.7 in gain 2. A first-order approach alone would take about 7 time constants, 240 ns, to reach 0.1%, so the step relies on a small overshoot. The extracted gates carry about 0.35 and 0.40 pF of wiring, which lowered pm_dm at cm 0 from 68.6 to 65.6 degrees (tt) and raised the first overshoot from 1.4% to 3.3% of the step. The ring's second lobe then reaches 0.15%, outside the 0.1% band, until about 245 ns.

Attempts, each run with `signoff sim` of step and loops at the three corners, cm 0 and 1, both gains, extracted core, and the model bench at the three corners (2026-12-25):

| Attempt | Gain 4 settling | Gain 2 settling | Model against transistors (limit 15%) |
|---|---|---|---|
| As landed, Rz 2 kOhm | 198 to 250.1 ns | 156 to 195 ns | 5.7% at worst |
| Rz 3 kOhm in both gains | 183 to 211 ns | 121 to 159 ns | 19.4% (slow_cold) |
| Rz 2.5 kOhm in both gains | 191 to 211 ns | 141 to 188 ns | 23.7% (slow_cold, cm 0) |
| Rz switched by G4, 2 kOhm in gain 2 and 3 kOhm in gain 4 | not built | | |
| Error-amplifier input devices at a quarter of their area (20/1 and 10/1 um), which takes about 0.5 pF off each gate | 185 to 205 ns | 144 to 184 ns | 18.7% (tt, cm 1) |
| The same and the pair at 60/1 um units | 189 to 198 ns | 138 to 164 ns | 19.7% (slow_cold, cm 1) |
| Three more tail units (30 uA) switched in with G4, with two 15 uA sinks from D1P and D1N that keep the folding stage balanced, gain 2 untouched | 188 to 237 ns (cm 0 and 1 only), pm_dm 60.2 to 68.6 degrees, pm_cm down to 59.6 | unchanged | not run |

Each of the first four changes also acts on gain 2, which is then damped less heavily, and its step ends on a small late lobe near the 0.1% band at one corner or CM. There the transistors' settling time jumps by a lobe spacing (for example 171 against 150 ns for the two edges at tt, cm 1), while the model, whose loop is fitted with two poles and a zero, stays on the near side. The switched Rz was reviewed before it was built (doc/design_review.rst, S1): its switch sits at O1's level, about 0.5 V, and loses its drive at slow NMOS, -40 C and 1.08 V, so gain 2 would carry the unswitched 3 kOhm there.

The extra tail current raised the gain-4 crossover by only 10 to 15% (4.6 to 5.5 MHz), because the pair sits near weak inversion and its gate pole stays where it was, and the loop rang more. It met 250 ns at the six points run, with 13 ns to spare, and was not taken further.

Not mended. The circuit stays as landed and settle_g4 is in signoff/pending with its best figure. The way that remains open is a model with the gate pole and the output pole apart, which follows gain 2's late lobes, so that a compensation that settles faster in both gains can be judged against it.

Later, with every block drawn. The rows moved to the merged extraction of all six blocks, and with Rz at 2 kOhm the gain-4 step settled in 237.5 ns at worst (slow_cold, cm 0). The same step on Magic's finger-by-finger netlist read 254.0 ns; the two netlists differ in the outer fringe capacitance, which the kit's model divides by ng, of the large devices (extracted-fingers-slow-the-benches.md). The nulling resistor then went to 1.75 kOhm for the model's sake (model-settling-on-the-drawn-amplifier.md), which gives 247.2 ns at worst, met with 2.8 ns to spare.

Later still, at the crossings. `make crossings` on commit c6bcb84 read 257.3 ns at ff_hot_high_rhigh, cm 1: after a 5 mV overshoot near 178 ns the error decays with a time constant of about 43 ns, without a further lobe, and crosses the band at 257 ns. Attempts, each run of the step bench in gain 4 at ff_hot_high_rhigh and slow_cold, cm 0 and 1 (signoff sim, the variant written into the merged extraction and the schematic, 8 pF lag capacitor in place, 2026-12-25):

| Nulling resistor and Cc | Gain 4 at ff_hot_high_rhigh, cm 0 / cm 1 | Gain 4 at slow_cold, cm 0 / cm 1 | Other |
|---|---|---|---|
| 1.75 kOhm, 4.7 pF (as landed) | 237.8 / 257.3 ns | 247.2 / 215.0 ns | |
| 2 kOhm, 4.7 pF | 240.6 / 254.3 ns | 237.5 / 214.8 ns | model_settle 22.2% at slow_cold (above) |
| 1.75 kOhm, 4.1 pF | 266.6 / 224.5 ns | 228.1 / 185.2 ns | pm_dm 49.4 degrees at ss_cold_low_rlow, cm 0 |
| 2 kOhm, 4.4 pF | 224.1 / 243.9 ns | 234.8 / 203.0 ns | model_settle 6.6% at worst; gain 2 settles in 143.9 to 184.2 ns at the corners; pm_dm 57.4 degrees at the corners and 54.3 at ss_cold_low_rlow |

Fix: 2 kOhm (rppd 2/15 um) with Cc 4.4 pF (54 x 54 um). A smaller Cc raises the crossover, and the larger Rz puts back the phase that it costs, so both gains settle sooner while the step still ends on the lobe that the model's ends on. The figures of the drawn stage are in the README and doc/crossings.md.
