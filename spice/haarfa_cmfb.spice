* HAARFA output common-mode feedback
.subckt haarfa_cmfb VDD VSS OUTP OUTN CMC VBN PDN PDB

* output common-mode sense
XRSP1 OUTP RSP1 VSS rppd w=1u l=48.25u                           ; 50 kOhm in four segments, interdigitated with XRSN in the layout
XRSP2 RSP1 RSP2 VSS rppd w=1u l=48.25u                           ; segment as XRSP1
XRSP3 RSP2 RSP3 VSS rppd w=1u l=48.25u                           ; segment as XRSP1
XRSP4 RSP3 VOCM VSS rppd w=1u l=48.25u                           ; segment as XRSP1
XRSN1 OUTN RSN1 VSS rppd w=1u l=48.25u                           ; as XRSP1
XRSN2 RSN1 RSN2 VSS rppd w=1u l=48.25u                           ; segment as XRSN1
XRSN3 RSN2 RSN3 VSS rppd w=1u l=48.25u                           ; segment as XRSN1
XRSN4 RSN3 VOCM VSS rppd w=1u l=48.25u                           ; segment as XRSN1
XCSP OUTP VOCM cap_cmim w=26u l=26u                              ; 1 pF lead across each sense resistor, well above the input pair's gate
XCSN OUTN VOCM cap_cmim w=26u l=26u                              ; as XCSP

* half-supply reference
XPHS VDD PDN HT VDD sg13_lv_pmos w=20u l=0.13u                   ; open in power-down, 0.1 kOhm on
XRH1A HT RH1A VSS rppd w=0.5u l=48.6u                            ; 100 kOhm in four segments, interdigitated with XRH2 in the layout
XRH1B RH1A RH1B VSS rppd w=0.5u l=48.6u                          ; segment as XRH1A
XRH1C RH1B RH1C VSS rppd w=0.5u l=48.6u                          ; segment as XRH1A
XRH1D RH1C VHALF VSS rppd w=0.5u l=48.6u                         ; segment as XRH1A
XRH2A VHALF RH2A VSS rppd w=0.5u l=48.6u                         ; as XRH1A, so VHALF is VDD/2
XRH2B RH2A RH2B VSS rppd w=0.5u l=48.6u                          ; segment as XRH2A
XRH2C RH2B RH2C VSS rppd w=0.5u l=48.6u                          ; segment as XRH2A
XRH2D RH2C VSS VSS rppd w=0.5u l=48.6u                           ; segment as XRH2A

* error amplifier
XNT CT VBN STS VSS sg13_lv_nmos w=80u l=4u ng=8                  ; 40 uA tail
XNTS STS PDB VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4             ; stacked off switch, the tail leaked 1.1 uA at fast_hot in power-down
XN1 CA VOCM CT VSS sg13_lv_nmos w=40u l=1u ng=4                  ; 20 uA each in weak inversion for the most gm per current
XN2 CB VHALF CT VSS sg13_lv_nmos w=40u l=1u ng=4                 ; as XN1
XPA CA CA VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2                 ; diode load, 20 uA
XPB CB CB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2                 ; as XPA
XPC CMC CB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2                ; 20 uA into the CMC diode
XND CMC CMC VSS VSS sg13_lv_nmos w=22u l=2u                      ; 1/5 of the folding current
XNDOFF CMC PDN VSS VSS sg13_lv_nmos w=1u l=0.13u                 ; minimum switch, only holds CMC at VSS

.ends haarfa_cmfb
