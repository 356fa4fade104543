# Supply current in power-down above 1 uA at fast_hot

Seen in the startup bench at fast_hot (schematic): 2.6 to 2.8 uA from VDD with PD high, against 1 uA. A .op with PD high listed each device's current: the VBN mirrors leak about 0.33 uA per 20/4 um unit at 105 C with their gates at VSS, and the paths ran from the PMOS pull-ups that hold bias lines at VDD through them (CM amplifier tail 1.08 uA, Ie reference feed 0.34 uA, load bias copy 0.33 uA, the two PMOS-line feeds 0.14 uA each), plus the output PMOS sources.

Fix: a stacked NMOS off switch (gate PDB) in the source of each of those mirrors, a longer stacked PMOS switch (200/0.5 um) in each output source, and a pull-up that holds the folding loads' bias at VDD. The supply current in power-down is now at most 0.89 uA at fast_hot and below 0.03 uA at tt (CI run of 2026-12-25, extracted core), which leaves only about 10% of margin at 105 C. Each switch is sized to drop under 2 mV in normal operation.
