# cm_step started from a failed operating point

Seen in the first runs of bench/cm_step.sp at slow_cold (schematic, 2026-12-25): the rising edge seemed to take 1.9 to 2.4 us, but the output CM was already 0.41 V below VDD/2 and CTL at 0.02 V before the edge.

Cause: at slow_cold with Vid = 0.1 V the operating point failed (gmin and source stepping), ngspice fell back to a transient operating point, and the run began from a state that took about 3 us to leave. The bench's own figure then mixed that recovery into the edge's window.

Fix: the bench starts in power-down and releases PD at 0.5 us, as the startup bench does, and the first edge comes at 20 us. The same circuit then recovered in 200 ns at slow_cold.
