# Output CM off by 30 to 60 mV after the folding loads changed

Seen in a schematic .op of the top cell at all nine corners and crossings, right after the folding loads were given their own degenerated bias: the outputs sat 30 to 62 mV below VDD/2 (50 mV at tt).

Cause: the CM error amplifier (NMOS pair into diode loads, copied into the CMC diode) has no voltage gain. The folding current that the CM part must supply moved from 20 uA to 23 to 32 uA over the corners, and the CMFB delivers only about 0.25 uA of folding current per mV of output CM, so the static error is the current imbalance divided by that.

Fix, in three attempts:

| Attempt | Worst output CM error | Why it went |
|---|---|---|
| CM part 50 uA of the 110 uA folding current, the rest fixed | 14 mV at the crossings | The gain per nominal current is the pair's gm/ID over two, so the error only halves |
| Cross-coupled PMOS half-loads beside the CMFB diodes, doubling its gain | 6 mV | The loop crossed over at 21 MHz with 13 to 20 degrees of margin, and the cross-coupled pair latched (CA at 1.0 V) when the CMC diode was resized |
| Whole folding current under the CM loop, split into a fast path (a 6/2 um device on CMC) and a slow path (the 240/4 um folding sinks behind 1 MOhm and 4 pF) | 7.8 mV over all nine corners and crossings (dc bench, schematic) | Kept |

The CMC diode sets the centre: 20 um read +13 mV at fast_hot and 22 um reads at most 7.8 mV. The cross-coupled load was taken out again because its latch can hold the CM loop at a rail.
