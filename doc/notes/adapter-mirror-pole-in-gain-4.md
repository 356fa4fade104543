# Adapter phase margin in gain 4

Seen in `signoff sim` runs of the loops bench at g4 = 1 with Rsh4 at 2 kOhm and one extra Ie unit (schematic, 2026-12-25): pm_adapter read 50.5 degrees at slow_cold, cm 0.5, and 54 at tt, against 55 in gain 2.

Cause: in gain 4 the gates see Rsh4 plus 2.4 kOhm at tap A, 4.4 kOhm against 3.67 in gain 2, so the adapter's loop gain is 20% higher and the gate pole 20% lower. The error amplifier's output mirror (100/4 um, about 4 pF of gate at 10 uA) puts a pole near 15 MHz, which cost about 17 degrees at the 4.5 MHz crossover.

Fix: the mirror is 50/2 um. It keeps W/L 25, which centres the gate CM error between cm 0 and cm 1 (doc/notes/gate-cm-error-of-the-adapter.md), and has a quarter of the gate capacitance. pm_adapter reads 56.7 degrees at worst in gain 4 and 60.8 in gain 2 at the three corners (schematic), and the gate CM error at fast_hot is -9.2 and +13.0 mV at cm 0 and 1, as with the larger mirror.
