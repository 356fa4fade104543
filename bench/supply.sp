HAARFA supply current after start-up
.include ../spice/haarfa.spice
.param vdd=1.2 cm=1 g4=0

* supply, bias, gain select, power-down released at 1 us
VDD vdd 0 {vdd}
VPD pd 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
VG4 g4 0 {g4*vdd}
IBIAS 0 ibias 10u

* source, 1 kOhm per side, Vid 0
VCM scm 0 {cm*vdd}
RSP scm inp 1k
RSN scm inn 1k

XDUT vdd 0 inp inn outp outn ibias pd g4 haarfa

* ADC load
COP outp 0 2p
CON outn 0 2p

.control
save i(vdd)
tran 1n 21u 0 10n
meas tran idd avg i(vdd) from=20u to=21u
let idd_ma = 1000 * abs(idd)
print idd_ma
.endc
.end
