* Stand-in for the top cell in the swing bench: Vod = g - c g^3 with g = 2 Vid, a known third harmonic
.param c_standin=0.05
.subckt haarfa VDD VSS INP INN OUTP OUTN IBIAS PD G4
RG4 G4 VSS 1meg
RB IBIAS VSS 10k
RPD PD VSS 1meg
BOD OD VSS V = 2 * (v(INP) - v(INN)) - 8 * {c_standin} * (v(INP) - v(INN)) * (v(INP) - v(INN)) * (v(INP) - v(INN))
BOP OUTP VSS V = v(VDD) / 2 + v(OD) / 2
BON OUTN VSS V = v(VDD) / 2 - v(OD) / 2
.ends haarfa
