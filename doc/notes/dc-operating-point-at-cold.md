# DC operating point that did not converge at cold corners

Seen in the dc bench at slow_cold and at the cold crossings, cm 0 (schematic): the first point of the sweep read an output CM 0.5 to 0.6 V off and no sink current, while the same point in the startup bench (a transient from power-down) worked. A .op of that point showed that gmin and source stepping had failed, and the values came from the transient fallback, stopped before CMS had followed CMC through the 1 MOhm lag.

Cause: the three loops with their high DC gain and the slow lag node made Newton's method fail from the default starting point, and the failure was silent.

Fix: `rshunt=1e10` in the [spice] options of signoff/haarfa.toml, a 100 GOhm shunt from every node, after which the same points converge to the working state at every corner and crossing. It adds 10 pS to the 1 MOhm lag node and no measurable noise.
