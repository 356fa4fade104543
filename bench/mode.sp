HAARFA gain change, G4 raised and lowered again at Vid = 0.1 V
.include ../spice/haarfa.spice
.param vdd=1.2 cm=0.5

* supply, bias, power-down released at 0.5 us; G4 rises at 20 us and falls at 24 us with 2 ns edges
VDD vdd 0 {vdd}
VPD pd 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0)
VG4 g4 0 PWL(0 0 20u 0 20.002u {vdd} 24u {vdd} 24.002u 0 28u 0)
IBIAS 0 ibias 10u

* source, 1 kOhm per side, Vid 0.1 V
VCM scm 0 {cm*vdd}
VDP sp scm 0.05
EDN sn scm sp scm -1
RSP sp inp 1k
RSN sn inn 1k

XDUT vdd 0 inp inn outp outn ibias pd g4 haarfa

* ADC load
COP outp 0 2p
CON outn 0 2p

* the start-up bench's current tolerance, 0.1 nA
.option abstol=1e-10

.control
save v(outp) v(outn) v(vdd) v(sp) v(sn)
tran 0.5n 28u 0 2n

* differential output, output CM against VDD/2 and the differential input, read by bench/mode.py
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn)) / 2 - v(vdd) / 2
let vid = v(sp) - v(sn)
wrdata mode.txt vod ocm vid
.endc
.end
