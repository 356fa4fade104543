HAARFA gain network alone, its resistors and the ideal gain with a 1 kOhm source
.include ../spice/haarfa.spice
.param vdd=1.2

* VDD on INP of one copy reads Rin + Rx into tap B, VDD on OUTN of another reads Rf; BP held at 0 V
VIN in1 0 {vdd}
VS1 s1 0 0
XG1 0 in1 0 a1 0 s1 0 0 0 haarfa_gain
VOUT of2 0 {vdd}
VS2 s2 0 0
XG2 0 0 0 a2 0 s2 0 0 of2 haarfa_gain

.control
op
let rin_rx_ohm = v(in1) / i(vs1)
let rf_ohm = v(of2) / i(vs2)
let gain_ideal = rf_ohm / (1000 + rin_rx_ohm)
print rin_rx_ohm rf_ohm gain_ideal
.endc
.end
