* HAARFA low-voltage folded cascode
.subckt haarfa_fold VDD VSS D1P D1N O1P O1N CMC VBN VBP VBNC VBPC

* folding sinks, fixed part
XNFP D1P VBN VSS VSS sg13_lv_nmos w=140u l=4u ng=14            ; 70 uA, 560 um2, the same L as the VBN diode so the copy tracks
XNFN D1N VBN VSS VSS sg13_lv_nmos w=140u l=4u ng=14              ; as XNFP

* folding sinks, common-mode part
XNCP D1P CMC VSS VSS sg13_lv_nmos w=14u l=1.4u ng=2            ; 20 uA at the CMFB diode's density, sized between offset and CMC speed
XNCN D1N CMC VSS VSS sg13_lv_nmos w=14u l=1.4u ng=2              ; as XNCP

* NMOS cascodes
XNKP O1P VBNC D1P VSS sg13_lv_nmos w=24u l=0.5u ng=6           ; 60 uA at the VBNC diode's density
XNKN O1N VBNC D1N VSS sg13_lv_nmos w=24u l=0.5u ng=6             ; as XNKP

* PMOS loads and cascodes
XPLP LP VBP VDD VDD sg13_lv_pmos w=240u l=1u ng=24             ; 60 uA, so the pair's full 60 uA can slew, the same L as the VBP diode
XPLN LN VBP VDD VDD sg13_lv_pmos w=240u l=1u ng=24               ; as XPLP
XPKP O1P VBPC LP VDD sg13_lv_pmos w=48u l=0.5u ng=6            ; 60 uA at the VBPC diode's density
XPKN O1N VBPC LN VDD sg13_lv_pmos w=48u l=0.5u ng=6              ; as XPKP

* wire loads, estimated
CW1 O1P VSS 12f
CW2 O1N VSS 12f
CW3 D1P VSS 2f
CW4 D1N VSS 2f
CW5 LP VSS 2f
CW6 LN VSS 2f
CW7 CMC VSS 2f
.ends haarfa_fold
