# Model settling on the drawn amplifier

Seen in the first full run with every block drawn and simulated from the merged extraction: model_settle read 22.2% at slow_cold against 15%, a row met on every earlier run. At source CM VDD/2 the transistors settled to 0.1% in 178.6 ns and the model in 139.1 ns. The rest of that run's points were within 7.5%.

Cause: after the slew, the step rings once more near 165 ns. On the transistors that lobe peaked at 0.98 mV of Vod error against the 0.8 mV band, so the settling time ends after it; the model's lobe peaked at 0.67 mV, inside the band, so its settling time ended one lobe earlier. The model's fitted loop matched the transistors' loop gain to 1.3 degrees of phase margin at that point (66.1 against 67.4 degrees), so the difference lies in what the two-pole fit leaves out, the same limit recorded for gain 4 in gain-4-settling-on-the-extracted-core.md. A 0.1% settling time jumps by a whole lobe when a peak crosses the band, so a small difference in ringing shows as a large one in the row.

Fix: the nulling resistor of each output stage from 2 to 1.75 kOhm (rppd 2/13.1 um), which lowers the zero's phase lead a little, so that in gain 2 both the transistors and the model end on that lobe. From the full run at 2 kOhm (signoff run) and from runs of the model and step benches at 1.75 and 1.5 kOhm (signoff sim), all at the three corners with the merged extraction of every block, 2026-12-25:

| Nulling resistor | model_settle, worst | settle, worst | settle_g4, worst |
|---|---|---|---|
| 2 kOhm | 22.2% (slow_cold) | 192.1 ns | 237.5 ns |
| 1.75 kOhm | 4.7% (slow_cold) | 193.9 ns | 247.2 ns (slow_cold, cm 0) |
| 1.5 kOhm | 2.8% (slow_cold) | 223.2 ns | 251.6 ns, missed |

1.75 kOhm leaves gain 4 only 2.8 ns of margin at slow_cold, cm 0, so that row stays thin.

The 2 kOhm resistor came back later with Cc at 4.4 pF instead of 4.7 (gain-4-settling-on-the-extracted-core.md): with the smaller Cc the model and the transistors end on the same lobe again, model_settle reading 6.6% at worst in the model bench at the three corners.
