# Start-up transient that stalled at the cold crossings

Seen in `make crossings` with the extracted core: the startup bench at ss, -40 C, 1.32 V, cm 0 and at ss, -40 C, 1.08 V with low rppd, cm 0.5, ran for many minutes without finishing, where the other runs take about 20 s. Shortened runs showed that even the first 0.2 us, with PD high, did not finish in 40 s.

Cause: with PD high at -40 C the stacked off switches leave nodes that only leakage and wiring capacitance hold, and ngspice's default current tolerance of 1 pA made the gear integration take ever smaller steps there. The trapezoidal method, a looser relative tolerance or a looser current tolerance each ran the same 0.2 us in about 2 s.

Fix: `.option abstol=1e-10` in the startup deck only. Both runs then finish in about 20 s. The power-down currents that the bench judges are 15 nA and more, far above the 0.1 nA tolerance.
