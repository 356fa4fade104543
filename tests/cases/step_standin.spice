* Stand-in for the top cell in the step bench: Vod = gain * Vid, first order, with a time
* constant that depends on the direction of the step so the two edges settle differently.
.param gain_standin=1.8 tau_rise=20n tau_fall=30n
.subckt haarfa VDD VSS INP INN OUTP OUTN IBIAS PD G4
RG4 G4 VSS 1meg
RB IBIAS VSS 10k
RPD PD VSS 1meg
BOD VSS OD I = ({gain_standin} * (v(INP) - v(INN)) - v(OD)) / (v(OD) < {gain_standin} * (v(INP) - v(INN)) ? {tau_rise} : {tau_fall})
COD OD VSS 1
BOP OUTP VSS V = v(VDD) / 2 + v(OD) / 2
BON OUTN VSS V = v(VDD) / 2 - v(OD) / 2
.ends haarfa
