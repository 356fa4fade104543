HAARFA recovery from source common-mode steps of VDD, rising and falling
.include ../spice/haarfa.spice
.param vdd=1.2 cm_high=1 g4=0

* supply, bias, gain select, power-down released at 0.5 us; the run starts from power-down because the operating point
* did not converge at slow_cold and the transient one it fell back to left the output CM 0.4 V low
VDD vdd 0 {vdd}
VPD pd 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0)
VG4 g4 0 {g4*vdd}
IBIAS 0 ibias 10u

* source, 1 kOhm per side, Vid 0.1 V; the common mode goes from 0 to cm_high VDD at 20 us and back at
* 24 us in 10 ns, a full VDD unless a review run asks for less
VCM scm 0 PWL(0 0 20u 0 20.01u {cm_high*vdd} 24u {cm_high*vdd} 24.01u 0 28u 0)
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
save v(outp) v(outn) v(vdd)
tran 0.5n 28u 0 2n

* differential output and output CM against VDD/2, read by bench/cm_step.py
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn)) / 2 - v(vdd) / 2
wrdata cm_step.txt vod ocm
.endc
.end
