# Half-supply switch out of reach of its well tie

Seen in the first DRC run of the drawn CMFB: one LU.a error at the half-supply switch XPHS (20/0.13 um, one finger). The load row has its N-well tie strip below the devices only, and the switch's single 20 um finger puts the top of its P+ active more than 20 um from that strip. The loads beside it, with 5 um fingers, were well inside the rule.

Fix: the layout script places a short ntap1 strip just above the switch's poly bar, inside the same N-well, and joins it to VDD on the switch's own drain stub (its drain is VDD). The schematic keeps the single finger, so the device is unchanged. The CMC diode XND (22/2 um, one finger) in the NMOS row needs the same against its substrate tie strip, which the kit's LU.b does not flag (doc/notes/diode-past-the-substrate-tie.md).
