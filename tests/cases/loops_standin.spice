* Stand-ins for the leaf cells in the loops bench. Each loop is a known linear system: a gain, a
* pole from R1 C1, a buffer, and the output resistor R2 into its load, so its phase margin can be
* computed by hand. The gain network passes only the differential mode, which keeps the loops apart.
.param a_out=50 c_out=159.155p a_ad=100 c_ad1=1.59155n c_ad2=20p a_cm=0.1 c_cm1=31.831p c_cm2=5p

.subckt haarfa_bias VDD VSS IBIAS PD G4 VBN VBP VBNC VBPC PDN PDB SEL2 SEL4
RB IBIAS VSS 10k
RPD PD VSS 1meg
RG4 G4 VSS 1meg
R7 SEL2 VSS 1meg
R8 SEL4 VSS 1meg
R1 VBN VSS 1meg
R2 VBP VSS 1meg
R3 VBNC VSS 1meg
R4 VBPC VSS 1meg
R5 PDN VSS 1meg
R6 PDB VSS 1meg
.ends haarfa_bias

.subckt haarfa_gain VSS INP INN AP AN BP BN OUTP OUTN
RAP AP VSS 1meg
RAN AN VSS 1meg
RIP INP VSS 1meg
RIN INN VSS 1meg
ROP OUTP VSS 10k
RON OUTN VSS 10k
BSP BP VSS V = (v(OUTN) - v(OUTP)) / 2
BSN BN VSS V = (v(OUTP) - v(OUTN)) / 2
.ends haarfa_gain

.subckt haarfa_input VDD VSS AP AN BP BN GP GN D1P D1N ERR CTL VBN VBP PDN PDB SEL2 SEL4
ED1P D1P VSS BP VSS 1
ED1N D1N VSS BN VSS 1
RGP GP VSS 1meg
RGN GN VSS 1meg
RCTL CTL VSS 10k
EA A VSS CTL VSS {-a_ad}
R1 A B 1k
C1 B VSS {c_ad1}
EB C VSS B VSS 1
R2 C ERR 1k
C2 ERR VSS {c_ad2}
.ends haarfa_input

.subckt haarfa_fold VDD VSS D1P D1N O1P O1N CMC VBN VBP VBNC VBPC PDB
RCMC CMC VSS 10k
BO1P O1P VSS V = v(D1P) + v(CMC)
BO1N O1N VSS V = v(D1N) + v(CMC)
.ends haarfa_fold

.subckt haarfa_out VDD VSS IN OUT VBP PDN
EA A VSS IN VSS {a_out}
R1 A B 1k
C1 B VSS {c_out}
EB C VSS B VSS 1
R2 C OUT 1k
.ends haarfa_out

.subckt haarfa_cmfb VDD VSS OUTP OUTN CMC VBN PDN PDB
BA A VSS V = -{a_cm} * (v(OUTP) + v(OUTN)) / 2
R1 A B 1k
C1 B VSS {c_cm1}
EB C VSS B VSS 1
R2 C CMC 1k
C2 CMC VSS {c_cm2}
.ends haarfa_cmfb
