# Input noise above the limit

Measured by the noise bench at tt, cm 1 (schematic, last make test of 2026-12-24): 82.8 nV/rtHz at 100 kHz against 60, with each device's share printed. The leading shares, referred to the differential input, are the sink degeneration resistors (31 nV each), the top sources (28 each), the folding PMOS loads (23 each), the pair (16 each), the CM part of the folding sinks (15 each), the sinks (14 each), the fixed folding sinks (13 each) and the shift resistors (12 each).

Cause: the plan's 56 nV budget counted the sinks and top sources per pair of devices and gave the pair and folded cascode only 20 nV. Here the sinks carry 290 uA with 0.17 V of degeneration, and the folding loads and sinks sit in weak inversion with a gm above that of the input pair.

Not fixed yet. The ways forward are more degeneration on the folding loads (about a factor 1.7 on their share), a lower gm in the folding sinks, and a larger degeneration voltage on the sinks, which needs the headroom that VREF leaves at cm 1. The row stays in signoff/pending with its figure.
