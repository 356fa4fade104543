* Stand-in for the top cell in the mode bench: Vod = g Vid, where g follows the gain that G4 selects
* (4 high, 2 low) through a first-order lag whose time constant is tau_rise while G4 is high and
* tau_fall while it is low. The output CM sits ocm_standin off VDD/2; stuck = 1 keeps the gain at 2.
.param tau_rise=100n tau_fall=150n ocm_standin=2m stuck=0
.subckt haarfa VDD VSS INP INN OUTP OUTN IBIAS PD G4
RB IBIAS VSS 10k
RPD PD VSS 1meg
RG4 G4 VSS 1meg
BT T VSS V = {stuck} > 0.5 ? 2 : (v(G4) > v(VDD) / 2 ? 4 : 2)
BG VSS G I = (v(T) - v(G)) / (v(G4) > v(VDD) / 2 ? {tau_rise} : {tau_fall})
CG G VSS 1
BOP OUTP VSS V = v(VDD) / 2 + {ocm_standin} + v(G) * (v(INP) - v(INN)) / 2
BON OUTN VSS V = v(VDD) / 2 + {ocm_standin} - v(G) * (v(INP) - v(INN)) / 2
.ends haarfa
