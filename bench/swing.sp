HAARFA distortion at full swing, 1.6 Vppd at 10 kHz, source common mode held fixed
.include ../spice/haarfa.spice
.param vdd=1.2 cm=0 g4=0

* supply, bias, power-down and gain select
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 {g4*vdd}
IBIAS 0 ibias 10u

* source, 1 kOhm per side, 1.6 Vppd at the output over the gain
VCM scm 0 {cm*vdd}
VDP sp scm SIN(0 {0.2/(1+g4)} 10k)
EDN sn scm sp scm -1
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
tran 50n 300u 100u 50n

* the last two periods on a uniform 50 ns grid, read by bench/swing.py
let vod = v(outp) - v(outn)
linearize vod
wrdata swing.txt vod
.endc
.end
