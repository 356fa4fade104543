* HAARFA class-A Miller output stage
.subckt haarfa_out VDD VSS IN OUT VBP

* driver and load
XMN OUT IN VSS VSS sg13_lv_nmos w=20u l=1u ng=4                 ; strong inversion, holds O1 near 0.5 V so the folding cascodes stay saturated
XMP OUT VBP VDD VDD sg13_lv_pmos w=1000u l=1u ng=100            ; 250 uA, 25 VBP units, covers the network's 100 uA

* compensation
XRZ IN MID VSS rppd w=2u l=4.4u                                  ; about 1/gm2
XCC MID OUT cap_cmim w=51u l=51u                                 ; 3.9 pF, crossover near 6.5 MHz

* wire loads, estimated
CW1 OUT VSS 12f
CW2 IN VSS 2f
CW3 MID VSS 2f
.ends haarfa_out
