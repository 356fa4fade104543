HAARFA gain network alone, Rf/(Rin + Rx) of each side from DC currents
.param vdd=1.2 dv=0.1

* ends driven differentially about VDD/2 as in gain 2, the outputs 2.5 times the source step the other way
VMID mid 0 {vdd/2}
VINP inp 0 {vdd/2 + dv}
VINN inn 0 {vdd/2 - dv}
VOUTN outn 0 {vdd/2 - 2.5*dv}
VOUTP outp 0 {vdd/2 + 2.5*dv}

* taps B held at VDD/2, taps A left open
XDUT 0 inp inn ap an mid mid outp outn haarfa_gain

.control
op

* each side, the ratio of the two string currents times the drive ratio
let ratio = -2.5 * i(vinp) / i(voutn)
print ratio
let ratio = -2.5 * i(vinn) / i(voutp)
print ratio
.endc
.end
