* HAARFA gain network, gain 2 with a 1 kOhm source
.subckt haarfa_gain VSS INP INN SUMP SUMN OUTP OUTN

XRIP INP SUMP VSS rppd w=7u l=40.2u                  ; 1.5 kOhm, 280 um2
XRIN INN SUMN VSS rppd w=7u l=40.2u                              ; as XRIP
XRFP OUTN SUMP VSS rppd w=7u l=134.5u                ; 5 kOhm, same width as Rin
XRFN OUTP SUMN VSS rppd w=7u l=134.5u                            ; as XRFP

* wire loads, estimated
CW1 INP VSS 2f
CW2 INN VSS 2f
CW3 OUTP VSS 12f
CW4 OUTN VSS 12f
.ends haarfa_gain
