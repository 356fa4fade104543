* HAARFA class-A Miller output stage
.subckt haarfa_out VDD VSS IN OUT VBP PDN

* driver and load
XMN OUT IN VSS VSS sg13_lv_nmos w=20u l=1u ng=4                 ; strong inversion, holds O1 near 0.5 V so the folding cascodes stay saturated
XMP OUT VBP SMP VDD sg13_lv_pmos w=1000u l=1u ng=100            ; 25 VBP units, about 210 uA behind XMPS, covers the network's 100 uA
XMPS SMP PDN VDD VDD sg13_lv_pmos w=200u l=0.5u ng=20            ; stacked off switch, long enough that it leaks little itself at 105 C

* power-down
XNOFF IN PDN VSS VSS sg13_lv_nmos w=1u l=0.13u                   ; holds O1 at VSS, so the driver takes no current from the pins

* compensation
XRZ IN MID VSS rppd w=2u l=15u                                   ; 2 kOhm, about 3/gm2, puts the zero ahead of the output pole; at 1.75 kOhm with 4.7 pF gain 4 took 257 ns at ff_hot_high_rhigh
XCC MID OUT cap_cmim w=54u l=54u                                 ; 4.4 pF, gm1/(2 pi 33 MHz) for 0.9 mS; 4.7 pF with 2 kOhm rang on past the model at slow_cold

.ends haarfa_out
