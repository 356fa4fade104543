# Adapter slew boost conducting at balance

Seen in the first cut of the slew boost, in `signoff sim` runs of loops, step, dc and startup on the schematic (2026-12-25). That cut had a boost in each direction: the part of a sense current above a 7.5 uA threshold went through a 2/1 um NMOS diode, 1:60 into CTL or out of it. At tt and cm 0.5 the up boost carried 0.83 uA and the down boost 0.41 uA at the working point (.op of the loops deck), which raised the adapter crossover by about 20% and took pm_adapter to 48 degrees. At fast_hot the up boost conducted at the working point: the gate CM sat 52 mV below VREF (start-up working = 0), the sinks at cm 1 went 30 mV into triode, settling took 522 ns, and the supply drew 8.6 uA in power-down.

Cause: the threshold device sits in triode inside the dead zone, and its drain (the diode's gate) sits at 40 to 100 mV. At 105 C and fast process the diode and its wide mirror conduct there, and the mirror gain of 60 turns that into microamperes. In power-down nothing held the sense node, so the boost ran from its own leakage.

Fix: the down boost is gone, because the falling edge recovers in 100 to 250 ns without it (cm_step, schematic). The up boost has a narrow, long diode and mirror (1/4 and 6/4 um), a second threshold of 1 uA at its PMOS diode that absorbs what the first stage leaks, a switch that holds the sense node at VSS in power-down, and a stacked off switch in the source of its PMOS side. At fast_hot it now carries 21 nA in power-down and nothing measurable at the working point, and pm_adapter is 54 to 86 degrees over the three corners (schematic).
