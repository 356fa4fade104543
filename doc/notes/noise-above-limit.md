# Input noise above the limit

Measured by the noise bench at tt, cm 1 (schematic, make test of 2026-12-24): 82.8 nV/rtHz at 100 kHz against 60. The leading shares, referred to the differential input, were the sink degeneration resistors (31 nV each), the top sources (28 each), the folding PMOS loads (23 each), the pair (16 each), the CM part of the folding sinks (15 each), the sinks (14 each), the fixed folding sinks (13 each) and the shift resistors (12 each).

Cause: the top sources hung from the summing nodes with only (VDD - 0.6)/3 of headroom, so they could be neither degenerated nor given more overdrive, and the folding loads and sinks sat in weak inversion with a gm above that of the input pair.

Fix, in steps, each read with `signoff sim signoff/haarfa.toml noise --corner tt` on the schematic:

| Step | vn at cm 1 |
|---|---|
| First cut | 82.8 nV/rtHz |
| Top sources removed, nothing else changed | 66.6 |
| Rsh 2 kOhm, sink degeneration 0.19 V, Ie 90 uA degenerated 0.4 V, pair 4 x 80/1 um at 45 uA a side, folding loads 240/2 um degenerated 0.1 V, CM part of the folding sinks 60/2 um | 46.0 |
| Whole folding current under the CM loop, folding sinks 240/4 um | 45.4 |

With the core extracted, the CI run of 2026-12-25 reads 45.4 nV/rtHz at cm 1, 43.7 at cm 0.5 and 38.3 at cm 0.
