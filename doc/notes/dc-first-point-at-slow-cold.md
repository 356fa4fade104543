# False offset at the first point of the dc sweep at slow_cold

Seen in `signoff sim` and `make test` runs of the dc bench with the string gain network and the tail steering in place (extracted core, 2026-12-25): without mismatch, slow_cold read an offset of -0.73 mV and then -0.28 mV at cm 0, the sink headroom at cm 0 read 158 and 204 mV instead of 270 mV, and every other point of the sweep was right.

Cause: the operating point of the sweep's first point failed at slow_cold (gmin and source stepping gave up), and ngspice went on from the point where it stopped. Raising only the DC-sweep iteration limit (itl2) mended one netlist and not the next.

Fix: the dc bench and the model's static-transfer run compute an operating point before their first sweep, with itl1 at 500, and the first sweep starts from it. Source stepping then completes at slow_cold, and the three corners read offsets below 1 uV without mismatch.
