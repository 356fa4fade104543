# Source-CM step at slow_cold with the adapter boost alone

Seen in cm_step on the schematic (2026-12-25), with the error amplifier's slew boost in place and no other change: the rising edge recovered in 254 ns at tt and 232 ns at fast_hot, but took 2.37 us at slow_cold, with 42 mV of peak differential error and the output CM 429 mV from VDD/2.

Cause: at 1.08 V the boost still needs about 60 ns to bring the gates back, and during that time the pair is cut off, so the folding sinks pull both first-stage outputs down and both outputs rise. The CM loop pins CMC, the slow path moves, and afterwards the output CM undershoots and waits for the lag.

Fix: two PMOS devices of a pair side's size share the pair's tail, with their gates at VCL, 87 to 115 mV above VREF (a tap of the VREF divider), and their drains on D1P and D1N. While the pair gates sit above VCL the tail flows equally into both folding nodes, which keep their current. The same step then recovered in 200 ns at slow_cold with 52 mV of output CM excursion. At the working point the steering devices carry a few percent of the tail, equally on both sides.
