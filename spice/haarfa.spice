* HAARFA fully differential amplifier, gain 2, or 4 with G4 high, with a 1 kOhm source per side
.include haarfa_bias.spice
.include haarfa_input.spice
.include haarfa_fold.spice
.include haarfa_out.spice
.include haarfa_cmfb.spice
.include haarfa_gain.spice

.subckt haarfa VDD VSS INP INN OUTP OUTN IBIAS PD G4
XBIAS VDD VSS IBIAS PD G4 VBN VBP VBNC VBPC PDN PDB SEL2 SEL4 haarfa_bias
XGAIN VSS INP INN AP AN BP BN OUTP OUTN haarfa_gain
XIN VDD VSS AP AN BP BN GP GN D1P D1N CTL CTL VBN VBP PDN PDB SEL2 SEL4 haarfa_input
XFOLD VDD VSS D1P D1N O1P O1N CMC VBN VBP VBNC VBPC PDB haarfa_fold
XOUTP VDD VSS O1P OUTP VBP PDN haarfa_out
XOUTN VDD VSS O1N OUTN VBP PDN haarfa_out
XCMFB VDD VSS OUTP OUTN CMC VBN PDN PDB haarfa_cmfb
* wire loads between the blocks, estimated from the top layout's wire lengths at 0.06 fF/um (layout/haarfa.py prints them)
CWAP AP VSS 57f
CWAN AN VSS 57f
CWBP BP VSS 57f
CWBN BN VSS 57f
CWD1P D1P VSS 84f
CWD1N D1N VSS 84f
CWO1P O1P VSS 43f
CWO1N O1N VSS 43f
CWOUTP OUTP VSS 107f
CWOUTN OUTN VSS 107f
CWCTL CTL VSS 58f
CWCMC CMC VSS 54f
CWVBN VBN VSS 154f
CWVBP VBP VSS 237f
CWVBNC VBNC VSS 97f
CWVBPC VBPC VSS 97f
CWPDN PDN VSS 239f
CWPDB PDB VSS 156f
CWSEL2 SEL2 VSS 71f
CWSEL4 SEL4 VSS 71f
.ends haarfa
