# Convergence shunts on the lag resistor's inner nodes

Seen in the first full run with every block extracted: output_cm_error read 10.5 mV at slow_cold (limit 10 mV) in both gains, against 2.6 mV before the blocks were drawn. The output CM sat low by the same amount over the whole source-CM sweep.

Cause: the 1 MOhm lag resistor of the folding sinks' slow path was split into 50 segments to be drawn, which gave it 49 inner nodes. The dc, loops, swing and model benches put a shunt of `rshunt` at every node for convergence, and that option was 10 GOhm, not the 100 GOhm that the decks' comments gave. Each inner node leaked about 30 pA to ground through it, so CMS sat about 0.5 mV below CMC. CMS sets the gates of the folding sinks, which carry most of the folding current, and the output CM loop converts that current error into output CM error at only about 0.2 mS. With the blocks swapped one at a time between schematic and extraction at slow_cold, only the new folded-cascode schematic moved the output CM (from 2.6 to 6.9 mV, and 7.6 mV extracted).

Fix: `rshunt=1e11` in every deck that sets it, as the comments said. The output CM error then reads 1.8, 3.4 and 2.6 mV at tt, slow_cold and fast_hot with every block extracted. A poly resistor over field oxide has no such leakage on silicon, so the circuit is unchanged.
