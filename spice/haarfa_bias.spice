* HAARFA bias lines, power-down and gain decoding
.subckt haarfa_bias VDD VSS IBIAS PD G4 VBN VBP VBNC VBPC PDN PDB SEL2 SEL4

* power-down decoding
XIN1 PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u                  ; minimum inverter, PD is a static level
XIP1 PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u                    ; twice the NMOS width for a mid-supply threshold
XIN2 PDN PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u                 ; as XIN1
XIP2 PDN PDB VDD VDD sg13_lv_pmos w=1u l=0.13u                   ; as XIP1

* gain decoding, SEL4 high for gain 4
XIN3 SEL2 G4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u                 ; as XIN1, G4 is static between conversions
XIP3 SEL2 G4 VDD VDD sg13_lv_pmos w=1u l=0.13u                   ; as XIP1
XIN4 SEL4 SEL2 VSS VSS sg13_lv_nmos w=1u l=0.13u                 ; twice XIN1, each SEL line drives two tap switches of 40 um
XIP4 SEL4 SEL2 VDD VDD sg13_lv_pmos w=2u l=0.13u                 ; as XIN4

* reference diodes, VBN below and its cascode gate at IBIAS above
XNRK IBIAS IBIAS VBN VSS sg13_lv_nmos w=10u l=1u               ; stacked diode, puts the cascoded mirrors' drains at the diode's VDS
XNREF VBN VBN VSS VSS sg13_lv_nmos w=20u l=4u ng=2              ; 10 uA in weak inversion, same L as every VBN mirror
XNOFF IBIAS PDN VSS VSS sg13_lv_nmos w=2u l=0.13u              ; takes IBIAS to VSS in power-down
XNOFF2 VBN PDN VSS VSS sg13_lv_nmos w=1u l=0.13u                 ; minimum switch, only holds VBN at VSS

* PMOS reference line
XNP NP VBN SNP VSS sg13_lv_nmos w=20u l=4u ng=2                 ; 10 uA copy
XNPS SNP PDB VSS VSS sg13_lv_nmos w=10u l=0.13u                 ; stacked off switch against leakage in power-down
XNPK VBP IBIAS NP VSS sg13_lv_nmos w=10u l=1u                   ; cascode, the bare copy ran 17% high
XPD VBP VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=4                ; 2.5 uA per 10/1, so the 60 uA tail keeps VDSAT near 0.1 V
XPOFF VBP PDB VDD VDD sg13_lv_pmos w=2u l=0.13u                  ; minimum switch, only holds VBP at VDD

* NMOS cascode line, VGS plus 0.2 V
XPNC VBNC VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=4             ; 10 uA
XRNC VBNC NCD VSS rppd w=1u l=96.5u                             ; 25 kOhm, 0.25 V across the folding sinks
XNNC NCD NCD VSS VSS sg13_lv_nmos w=8u l=0.5u                   ; cascode density, 10 uA at 8/0.5
XNNCOFF VBNC PDN VSS VSS sg13_lv_nmos w=1u l=0.13u               ; minimum switch, only holds VBNC at VSS

* PMOS cascode line, VDD minus VSG minus 0.2 V
XPPC PCD PCD VDD VDD sg13_lv_pmos w=8u l=0.5u                   ; cascode density, 10 uA at 8/0.5
XRPC PCD VBPC VSS rppd w=1u l=154.1u                            ; 40 kOhm, 0.4 V across the PMOS loads and their degeneration
XNPCK VBPC IBIAS NPC VSS sg13_lv_nmos w=10u l=1u                 ; cascode as XNPK
XNPC NPC VBN SNPC VSS sg13_lv_nmos w=20u l=4u ng=2              ; 10 uA
XNPCS SNPC PDB VSS VSS sg13_lv_nmos w=10u l=0.13u               ; stacked off switch against leakage in power-down
XPPCOFF VBPC PDB VDD VDD sg13_lv_pmos w=1u l=0.13u               ; minimum switch, only holds VBPC at VDD

.ends haarfa_bias
