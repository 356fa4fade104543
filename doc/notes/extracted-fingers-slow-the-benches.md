# Extracted fingers slow the benches

Seen in the first full run with every block extracted: the spec check of signoff/haarfa.toml took 2645 s on 8 cores, and its ngspice runs alone added up to 267 minutes of one core, so a 2-core machine could not finish CI within two hours. The supply bench also stopped at tt, cm 1, with "timestep too small" at 34 ns.

Cause: Magic lists every finger of a PCell as a transistor of its own. The six blocks came to 430 MOS instances in the core, 158 in the folded cascode and 125 in each output stage, against about 120 devices in the schematics.

Fix: `make netlists` takes Magic's extraction of each block (`signoff extract` with signoff/blocks/extract.toml) and merges the fingers that share gate, bulk, length and channel nodes back into one device with their summed width, their count as ng and their summed junction areas and perimeters (layout/merge.py). The wire capacitors, resistors and MIMs pass unchanged. signoff/haarfa.toml names these netlists in each cell's `extracted` key, and signoff still extracts each layout and matches the netlist against its schematic. The output stage's own row read the same gain from both netlists (8.4756 V/V at fast_hot, 10.364 V/V at slow_cold), and the supply bench ran through at tt. The blocks' own configurations still simulate Magic's netlist as it is.
