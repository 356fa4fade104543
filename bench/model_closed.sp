HAARFA model block run, closed-loop differential transfer from the bridge's sources to the outputs
.include ../spice/haarfa.spice
.param vdd=1.2 cm=0.5 g4=0

* supply, bias, power-down and gain select
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 {g4*vdd}
IBIAS 0 ibias 10u

* source, 1 kOhm per side, antisymmetric AC about its common mode
VCM scm 0 {cm*vdd}
VDP sp scm dc 0 ac 0.5
VDN sn scm dc 0 ac -0.5
RSP sp inp 1k
RSN sn inn 1k

XDUT vdd 0 inp inn outp outn ibias pd g4 haarfa

* ADC load
COP outp 0 2p
CON outn 0 2p

* same starting point and shunt as the dc bench
.option rshunt=1e11
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.o1p)=0.5 v(xdut.o1n)=0.5 v(xdut.d1p)=0.22 v(xdut.d1n)=0.22 v(xdut.cmc)=0.3 v(xdut.xfold.cms)=0.3 v(xdut.gp)=0.38 v(xdut.gn)=0.38 v(xdut.ctl)=0.25

.control
* where the operating point fails to converge, fall back to a 40 us power-up from a supply step; the
* default pseudo-transient stopped inside the CM loop's 7 us precharge and left the outputs 0.14 V low
optran 1 1 1 100n 40u 0
save v(outp) v(outn)
ac dec 40 1k 1G
let h = v(outp) - v(outn)
wrdata model_closed.txt h
.endc
.end
