HAARFA step response, gain and 0.1% settling
.include ../spice/haarfa.spice
.param vdd=1.2 cm=0.5 g4=0

* supply, bias, power-down and gain select
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 {g4*vdd}
IBIAS 0 ibias 10u

* source, 1 kOhm per side, 2 ns edges, Vid from -0.4 V to +0.4 V over the gain, and back
VCM scm 0 {cm*vdd}
.param half={0.1/(1+g4)}
VDP sp scm PWL(0 {-half} 2u {-half} 2.002u {half} 4u {half} 4.002u {-half} 6u {-half})
EDN sn scm sp scm -1
RSP sp inp 1k
RSN sn inn 1k

XDUT vdd 0 inp inn outp outn ibias pd g4 haarfa

* ADC load
COP outp 0 2p
CON outn 0 2p

* same starting point and shunt as the dc bench; without them the operating point at tt, cm 0 fell back to
* source stepping, which took four minutes and reached the same point
.option rshunt=1e11
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.o1p)=0.5 v(xdut.o1n)=0.5 v(xdut.d1p)=0.22 v(xdut.d1n)=0.22 v(xdut.cmc)=0.3 v(xdut.xfold.cms)=0.3 v(xdut.gp)=0.38 v(xdut.gn)=0.38 v(xdut.ctl)=0.25

.control
* where the operating point fails to converge, fall back to a 40 us power-up from a supply step; the
* default pseudo-transient stopped inside the CM loop's 7 us precharge and left the outputs 0.14 V low
optran 1 1 1 100n 40u 0
save v(outp) v(outn) v(sp) v(sn)
tran 0.2n 6u 0 1n

* settled plateaus
let vod = v(outp) - v(outn)
let vid = v(sp) - v(sn)
meas tran od_high avg vod from=3.8u to=4u
meas tran od_low avg vod from=5.8u to=6u
meas tran id_high avg vid from=3.8u to=4u
meas tran id_low avg vid from=5.8u to=6u
let gain = (od_high - od_low) / (id_high - id_low)
print gain

* 0.1% of the 0.8 V step, from the input edge's 50% point
let band = 0.8m
let err_rise = abs(vod - od_high)
let err_fall = abs(vod - od_low)
meas tran t_rise when err_rise=band cross=last from=2.001u to=4u
meas tran t_fall when err_fall=band cross=last from=4.001u to=6u
let settle_ns = 1e9 * max(t_rise - 2.001u, t_fall - 4.001u)
print settle_ns

* waveform for the model bench and the datasheet
wrdata step.txt vod
.endc
.end
