# Output CM loop margin traded against offset

The CM part of the folding sinks sits in both the output CM loop and the offset. In the first cut it was two 10/1 um NMOS at 20 uA, whose 1.23 mV of VT sigma gave, by hand, the largest offset share (about 1.4 mV at the source). The attempts, each run at all corners for the loops and with 30 samples at tt for the dc bench (schematic):

| Folding sinks, CM part and fixed part | pm_cm, least | offset_mid sigma |
|---|---|---|
| 10/1 um at 20 uA, fixed 140/4 um | 54.9 deg | 1.54 and 2.05 mV over two draws |
| 20/2 um at 20 uA | 47.6 deg at fast_hot cm 0 | 1.58 mV |
| 10/2 um at 10 uA, fixed 160/4 um | 45.7 deg at fast_hot cm 0 | 1.51 mV |
| 10/1 um at 20 uA, fixed 280/8 um, loads 480/2 um | 50.9 deg | 1.63 mV, but the output CM 40 mV high at tt |
| 14/1.4 um at 20 uA, fixed 140/4 um (kept) | 50.7 deg at fast_hot cm 0 | 1.73 mV |

Cause: larger gates slow the CMC node, and a lower CM gain moves the crossover down to about 3 MHz, where the CM loop already has 134 degrees of lag, so both cost margin. Longer folding devices than their reference diodes shift the currents by 15 to 18% and more at slow_cold, which the CMFB can only absorb with a CM error of the current over its 0.2 mS, 31 mV at slow_cold.

Each offset figure comes from one 30-sample draw, and a change of the netlist redraws the samples: after the replica switch of the next change, the last make test read 1.41 mV at VDD/2 with the kept sizes.

Fix: the CM sinks are 14/1.4 um at 20 uA and the fixed folding devices keep the L of their reference diodes. The CMFB's low gain for a systematic current error remains, so any later change to the folding currents must be checked with the startup bench at slow_cold.
