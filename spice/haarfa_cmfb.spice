* HAARFA output common-mode feedback
.subckt haarfa_cmfb VDD VSS OUTP OUTN CMC VBN PDN PDB

* output common-mode sense
XRSP OUTP VOCM VSS rppd w=1u l=193u                              ; 50 kOhm
XRSN OUTN VOCM VSS rppd w=1u l=193u                              ; as XRSP
XCSP OUTP VOCM cap_cmim w=26u l=26u                              ; 1 pF lead across each sense resistor, well above the input pair's gate
XCSN OUTN VOCM cap_cmim w=26u l=26u                              ; as XCSP

* half-supply reference
XPHS VDD PDN HT VDD sg13_lv_pmos w=20u l=0.13u                   ; open in power-down, 0.1 kOhm on
XRH1 HT VHALF VSS rppd w=0.5u l=194.4u                           ; 100 kOhm
XRH2 VHALF VSS VSS rppd w=0.5u l=194.4u                          ; as XRH1, so VHALF is VDD/2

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

* wire loads, estimated
CW1 VOCM VSS 2f
CW2 VHALF VSS 2f
CW3 CMC VSS 5f
CW4 CA VSS 2f
CW5 CB VSS 2f
CW6 CT VSS 2f
CW7 STS VSS 2f
.ends haarfa_cmfb
