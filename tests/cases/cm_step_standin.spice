* Stand-in for the top cell in the cm_step bench: Vod = 2 Vid plus k times a high-pass of the input
* common mode, whose time constant is r_rise x 1 pF while the common mode is high and r_fall x 1 pF while
* it is low, so the two edges recover differently. The output CM carries kc times the same disturbance.
.param k_standin=0.01 kc_standin=0.05 r_rise=100k r_fall=150k
.subckt haarfa VDD VSS INP INN OUTP OUTN IBIAS PD G4
RG4 G4 VSS 1meg
RB IBIAS VSS 10k
RPD PD VSS 1meg
BCM CMI VSS V = (v(INP) + v(INN)) / 2
CX CMI X 1p
BX X VSS I = v(X) / (v(CMI) > v(VDD) / 2 ? {r_rise} : {r_fall})
BOP OUTP VSS V = v(VDD) / 2 + (v(INP) - v(INN)) + {k_standin} * v(X) / 2 + {kc_standin} * v(X)
BON OUTN VSS V = v(VDD) / 2 - (v(INP) - v(INN)) - {k_standin} * v(X) / 2 + {kc_standin} * v(X)
.ends haarfa
