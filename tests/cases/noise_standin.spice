* Stand-in for the top cell in the noise bench: Vod = 2 * (Vid + v(NX)), where NX is an open 5 kOhm
* resistor whose thermal noise is the stand-in's only own noise.
.subckt haarfa VDD VSS INP INN OUTP OUTN IBIAS PD G4
RG4 G4 VSS 1meg
RB IBIAS VSS 10k
RPD PD VSS 1meg
RIP INP VSS 1g
RIN INN VSS 1g
RNX NX VSS 5k
BOD OD VSS V = 2 * (v(INP) - v(INN) + v(NX))
BOP OUTP VSS V = 0.6 + v(OD) / 2
BON OUTN VSS V = 0.6 - v(OD) / 2
.ends haarfa
