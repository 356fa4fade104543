* HAARFA gain network, one string a side: Rin, tap A, Rx, tap B, Rf
.subckt haarfa_gain VSS INP INN AP AN BP BN OUTP OUTN

* P side, source to OUTN, 2 kOhm units of one size so that the strings can be interdigitated
XRIP INP AP VSS rppd w=7u l=53.7u                    ; Rin, 2 kOhm, 376 um2 a unit
XRXP AP BP VSS rppd w=7u l=53.7u                     ; Rx, unit as XRIP
XRFP1 BP RFP1 VSS rppd w=7u l=53.7u                  ; Rf, five units for 10 kOhm
XRFP2 RFP1 RFP2 VSS rppd w=7u l=53.7u                ; unit as XRFP1
XRFP3 RFP2 RFP3 VSS rppd w=7u l=53.7u                ; unit as XRFP1
XRFP4 RFP3 RFP4 VSS rppd w=7u l=53.7u                ; unit as XRFP1
XRFP5 RFP4 OUTN VSS rppd w=7u l=53.7u                ; unit as XRFP1

* N side, source to OUTP
XRIN INN AN VSS rppd w=7u l=53.7u                    ; as XRIP
XRXN AN BN VSS rppd w=7u l=53.7u                     ; as XRXP
XRFN1 BN RFN1 VSS rppd w=7u l=53.7u                  ; as XRFP1
XRFN2 RFN1 RFN2 VSS rppd w=7u l=53.7u                ; unit as XRFN1
XRFN3 RFN2 RFN3 VSS rppd w=7u l=53.7u                ; unit as XRFN1
XRFN4 RFN3 RFN4 VSS rppd w=7u l=53.7u                ; unit as XRFN1
XRFN5 RFN4 OUTP VSS rppd w=7u l=53.7u                ; unit as XRFN1

.ends haarfa_gain
