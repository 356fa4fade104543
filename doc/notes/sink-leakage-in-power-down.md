# Sinks leaked into the input pins in power-down

Seen in the startup bench at fast_hot (schematic). With PD high and CTL at VSS, the two sinks (1152/3.5 um each) still leaked through the shift resistors from the input pins: 18 uA at cm 0.5 and 22 uA at cm 1, against 1 uA.

Fix: an NMOS switch under each degeneration resistor (XSWP, XSWN), on while PD is low, opens the sinks' source path in power-down. It adds about 7 Ohm to 590 Ohm of degeneration. The pins now carry at most 0.88 uA at fast_hot. The sink replica has the same switch at one eighth of the size, which keeps it matched to the sinks and also cut the power-down supply current at fast_hot from 4.4 to 5.8 uA down to 1.7 to 3.1 uA.

Still open: the supply current in power-down is 1.7 to 3.1 uA at fast_hot, the leakage of the off LV PMOS devices at 105 C, and it is listed in signoff/pending.
