* Known bias: the VBP line carries twice IBIAS
XNREF VBN VBN VSS VSS sg13_lv_nmos w=20u l=4u ng=2
XNP NP VBN SNP VSS sg13_lv_nmos w=40u l=4u ng=4
XPD VBP VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=4
