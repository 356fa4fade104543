# Outputs held at VSS for more than 20 us after power-down

Seen in the startup bench at tt and slow_cold (schematic): 20 us after PD fell, the outputs sat at 0.05 V, so working was 0.

Cause: in power-down CMC is pulled to VSS, and the slow CM path then charges the folding gates (CMS) through 1 MOhm into about 20 pF, so the folding sinks stay off and the first-stage outputs sit at VDD for tens of microseconds. The fast path carries only about 4% of the folding current, too little to pull the outputs back on its own.

First fix: an NMOS switch from CMC to CMS for about 2.5 us after PD falls, timed by FAST (held at VDD in power-down, then discharged by 1 uA into 3 pF). Start-up then passed at the three corners, but the review of the changed plan showed two faults, both confirmed here: with the switch closed the CM loop sees the whole folding current on CMC and has no margin (pm_cm 0.4, 4.1 and -4.0 degrees at tt, slow_cold and fast_hot in the loops bench with the switch held on), and when the supply comes up with PD low the window had passed before VDD was up (outputs at 0.046 V 20 us after a 5 us ramp at slow_cold).

Fix: the switch now precharges CMS from a replica diode (1/11 of a folding sink at 10 uA from VBP) instead of from CMC, so the CM loop keeps only its fast path while the switch is on. Its gate is FAST buffered by two inverters, full-rail at every corner, and FAST falls through the inverter threshold about 7 us after the bias is up (0.25 uA into 3 pF, returned to VDD so that FAST rises with the supply). Start-up from power-down works at the three corners and six crossings, and after a 5 us supply ramp with PD low the outputs sit within 5 mV of VDD/2 at tt, slow_cold and fast_hot (schematic, 20 us after the ramp).
