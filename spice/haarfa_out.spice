* HAARFA class-A Miller output stage
.subckt haarfa_out VDD VSS IN OUT VBP PDN

* driver and load
XMN OUT IN VSS VSS sg13_lv_nmos w=20u l=1u ng=4                 ; strong inversion, holds O1 near 0.5 V so the folding cascodes stay saturated
XMP OUT VBP SMP VDD sg13_lv_pmos w=1000u l=1u ng=100            ; 25 VBP units, about 210 uA behind XMPS, covers the network's 100 uA
XMPS SMP PDN VDD VDD sg13_lv_pmos w=200u l=0.5u ng=20            ; stacked off switch, long enough that it leaks little itself at 105 C

* power-down
XNOFF IN PDN VSS VSS sg13_lv_nmos w=1u l=0.13u                   ; holds O1 at VSS, so the driver takes no current from the pins

* compensation
XRZ IN MID VSS rppd w=2u l=13.1u                                 ; 1.75 kOhm, about 2.6/gm2, puts the zero ahead of the output pole; at 2 kOhm the drawn amplifier rang on past the model at slow_cold
XCC MID OUT cap_cmim w=56u l=56u                                 ; 4.7 pF, gm1/(2 pi 30 MHz) for 0.9 mS

.ends haarfa_out
