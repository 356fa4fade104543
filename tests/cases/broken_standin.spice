* Stand-in that lacks the outputs' drivers, so every bench must fail on it.
.subckt haarfa VDD VSS INP INN OUTP OUTN IBIAS PD G4
RG4 G4 VSS 1meg
RB IBIAS VSS 10k
RPD PD VSS 1meg
RIN INP INN 1meg
.ends haarfa
