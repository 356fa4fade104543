# DC operating point that did not converge at cold corners

Seen in the dc bench at slow_cold and at the cold crossings, cm 0: the first point of the sweep read an output CM 0.5 to 0.6 V off and no sink current, while the same point in the startup bench (a transient from power-down) worked. A .op of that point showed that gmin and source stepping had failed, and the values came from the transient fallback, stopped before CMS had followed CMC through the 1 MOhm lag. The loops bench fell back the same way at slow_cold cm 0.

Cause: the three loops with their high DC gain and the slow lag node made Newton's method fail from the default starting point, and the failure was silent.

First fix: `rshunt=1e10` in the [spice] options of signoff/haarfa.toml. It mended the dc bench, but in `make crossings` the startup transient at ss, -40 C, 1.32 V with the extracted core stalled (more than 5 minutes for the first 0.5 us, against 2.3 s without the shunt).

Fix: the shunt moved into the dc and loops decks only, each with a .nodeset of the main loop nodes (outputs at VDD/2, first-stage outputs at 0.5 V, folding nodes at 0.22 V, CMC and CMS at 0.3 V, the pair gates at 0.38 V). The dc bench then converges at every corner and crossing, and the loops bench everywhere except at ss, -40 C, 1.32 V, cm 0, where it still reaches the working point through the transient fallback (pm_cm 61.6 degrees there, in line with its neighbours).
