HAARFA gain network alone, its resistors and the ideal gains with a 1 kOhm source
.include ../spice/haarfa.spice
.param vdd=1.2

* VDD on INP of one copy reads Rin + Rx into tap B, VDD on OUTN of another reads Rf, each with BP held at 0 V
VIN in1 0 {vdd}
VS1 s1 0 0
XG1 0 in1 0 a1 0 s1 0 0 0 haarfa_gain
VOUT of2 0 {vdd}
VS2 s2 0 0
XG2 0 0 0 a2 0 s2 0 0 of2 haarfa_gain

* the same into tap A for gain 4: Rin, and Rx + Rf
VIN3 in3 0 {vdd}
VS3 s3 0 0
XG3 0 in3 0 s3 0 b3 0 0 0 haarfa_gain
VOUT4 of4 0 {vdd}
VS4 s4 0 0
XG4 0 0 0 s4 0 b4 0 0 of4 haarfa_gain

.control
op
let rin_rx_ohm = v(in1) / i(vs1)
let rf_ohm = v(of2) / i(vs2)
let gain_ideal = rf_ohm / (1000 + rin_rx_ohm)
let rin_ohm = v(in3) / i(vs3)
let rx_rf_ohm = v(of4) / i(vs4)
let gain4_ideal = rx_rf_ohm / (1000 + rin_ohm)
print rin_rx_ohm rf_ohm gain_ideal rin_ohm rx_rf_ohm gain4_ideal
.endc
.end
