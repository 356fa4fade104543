# Operating point lost behind the tap switches

Seen in `signoff sim` runs of the loops and dc benches at slow_cold, cm 0, in gain 2, once the tap switches were in (schematic, 2026-12-25): pm_adapter read 34.9 degrees and pm_cm 40.5, and the dc bench read a least sink current of 3.0 uA and an output CM 140 mV low. The start-up bench at the same corner and a supply-ramp run both reached the right working point, so the circuit itself was sound.

Cause: the pair gates now reach their shift resistors only through the NMOS tap switches. While ngspice's source stepping scales the supply down, the switches are off and GP and GN float, and source stepping gave up at slow_cold. ngspice then fell back to its default pseudo-transient operating point, which stops a few microseconds after power-up, inside the 7 us precharge of the output CM loop's slow path. That state has the slow path held at its replica voltage and the outputs 0.14 V low. A full nodeset of every node from a settled run converged; the bench's own short nodeset, more iterations, other gmin and source-stepping settings and nodesets on the taps alone did not.

Fix: every bench that starts from an operating point sets `optran 1 1 1 100n 40u 0` in its control section, so a failed operating point falls back to a 40 us power-up from a supply step, long enough for the precharge to end and the slow path to settle. Where gmin or source stepping converge, nothing changes. At slow_cold, cm 0 the loops bench then read pm_adapter 60.1 and pm_cm 64.7 degrees, and the dc bench a least sink current of 26.7 uA (schematic).
