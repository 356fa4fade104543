# Output CM boosts that did not stay off

Three cuts of a large-signal boost for the output CM loop were tried, each adding up to 50 uA a side at the folding nodes D1P and D1N once the CM error left a dead zone. Every figure here is from `signoff sim` on the schematic (2026-12-25).

1. Boost in haarfa_cmfb, sensing a quarter of the CA and CB currents against 7.5 uA. The loops bench opens the CM loop at CMC, which the boost bypasses, so it measured the loop gain divided by one plus the boost's own loop gain: 38 dB at DC instead of 72 dB. The boost's idle current (about 0.1 uA at D1) was enough for that, because the path from D1 to the outputs has a gain of tens of megohms.
2. Boost in haarfa_fold, sensing a quarter of the CMC diode's current. It was downstream of the break, but its dead zone was not centred: the CMC current at the working point is whatever the slow path needs, 14.5 uA at slow_cold against 20 uA at tt. The down boost conducted at the working point there, and pm_cm was 16 degrees.
3. Boost back in haarfa_cmfb with the loops bench opened at the sense inputs. At fast_hot the up boost carried 3 uA a side at the working point, because its threshold node sat at 99 mV where the NMOS mirror conducts, and pm_cm was 12.6 degrees at slow_cold, cm 0.

Cause: a threshold made of a current source in triode leaves its node tens of millivolts above VSS, and the kit's NMOS conducts there at 105 C. A boost that only needs to act while the pair is cut off does not have to sense the output CM at all.

Fix: the boosts were removed and the pair's tail is steered into both folding nodes while the pair gates sit above VCL (design review, N2). The folding nodes then keep their current through a source-CM step, the outputs stay near VDD/2 (52 mV of CM excursion at slow_cold against 429 mV without steering), and the CM loop is as it was.
