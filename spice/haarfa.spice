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
.ends haarfa
