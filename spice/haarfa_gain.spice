* HAARFA gain network, gain 2 with a 1 kOhm source
.subckt haarfa_gain VSS INP INN SUMP SUMN OUTP OUTN

XRIP INP SUMP VSS rppd w=14u l=80.6u                 ; 1.5 kOhm, 1130 um2, so the self-heating of the 0.2 mA shift current stays below 0.1% of gain
XRIN INN SUMN VSS rppd w=14u l=80.6u                             ; as XRIP
XRFP OUTN SUMP VSS rppd w=7u l=134.5u                ; 5 kOhm, carries little of the shift current
XRFN OUTP SUMN VSS rppd w=7u l=134.5u                            ; as XRFP

* wire loads, estimated
CW1 INP VSS 2f
CW2 INN VSS 2f
CW3 OUTP VSS 12f
CW4 OUTN VSS 12f
.ends haarfa_gain
