# Extracted fingers slow the benches

Seen in the first full run with every block extracted: the spec check of signoff/haarfa.toml took 2645 s on 8 cores, and its ngspice runs alone added up to 267 minutes of one core, so a 2-core machine could not finish CI within two hours. The supply bench also stopped at tt, cm 1, with "timestep too small" at 34 ns.

Cause: Magic lists every finger of a PCell as a transistor of its own. The six blocks came to 430 MOS instances in the core, 158 in the folded cascode and 125 in each output stage, against about 120 devices in the schematics.

Fix: `make netlists` takes Magic's extraction of each block (`signoff extract` with signoff/blocks/extract.toml) and merges the fingers that share gate, bulk, length and channel nodes back into one device with their summed width, their count as ng and their summed junction areas and perimeters (layout/merge.py). The wire capacitors, resistors and MIMs pass unchanged. signoff/haarfa.toml names these netlists in each cell's `extracted` key, and signoff still extracts each layout and matches the netlist against its schematic. The output stage's own row read the same gain from both netlists (8.4756 V/V at fast_hot, 10.364 V/V at slow_cold), and the supply bench ran through at tt. The blocks' own configurations still simulate Magic's netlist as it is.

The merged netlist is not the same circuit to the last femtofarad. For the same summed junction areas and perimeters, the PSP model gives a multi-finger device less drain capacitance than the sum of its fingers run one by one, through the outer fringe capacitance, which the kit's model divides by ng: 0.42 against 0.52 pF for the output stage's 1000/1 um source at VSD 0.6 V (a test deck of the one device both ways, tt). The merged form equals the kit's own ng form, the one the schematics use. Against Magic's form it raised pm_dm by about 2.2 degrees at every point and shortened the settling by up to 46 ns in gain 4 (the full runs of 2026-12-25 on commit 6ed7724 with Magic's netlist and 8aa3cdd with the merged one, Rz 2 kOhm): settle_g4 read 254.0 ns at worst with Magic's netlist and 237.5 ns with the merged one. The gains were equal to five digits.
