HAARFA model block run, static transfer over source common mode and differential input
.include ../spice/haarfa.spice
.param vdd=1.2 g4=0 cm_step=0.025

* supply, bias, power-down and gain select
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 {g4*vdd}
IBIAS 0 ibias 10u

* source, 1 kOhm per side; VX sets the common mode as a fraction of VDD
VX x 0 0.5
ECM scm 0 x 0 {vdd}
VDP sp scm 0
EDN sn scm sp scm -1
RSP sp inp 1k
RSN sn inn 1k

XDUT vdd 0 inp inn outp outn ibias pd g4 haarfa

* ADC load
COP outp 0 2p
CON outn 0 2p

* sweeps in the control section: the CM grid, and a differential input scaled to the gain
.csparam cm_grid={cm_step}
.csparam vid_half={0.1/(1+g4)}
.csparam vid_span={0.35/(1+g4)}
.csparam vid_pitch={0.005/(1+g4)}

* same starting point, shunt and iteration limits as the dc bench
.option rshunt=1e11 itl1=500 itl2=200
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.o1p)=0.5 v(xdut.o1n)=0.5 v(xdut.d1p)=0.22 v(xdut.d1n)=0.22 v(xdut.cmc)=0.3 v(xdut.xfold.cms)=0.3 v(xdut.gp)=0.38 v(xdut.gn)=0.38 v(xdut.ctl)=0.25

.control
* where the operating point fails to converge, fall back to a 40 us power-up from a supply step; the
* default pseudo-transient stopped inside the CM loop's 7 us precharge and left the outputs 0.14 V low
optran 1 1 1 100n 40u 0
save v(outp) v(outn) v(sp) v(sn) v(x) v(xdut.gp) v(xdut.gn) v(xdut.bp) v(xdut.bn) v(xdut.o1p) v(xdut.o1n) v(xdut.cmc)

* an operating point first, which the first sweep starts from
alter vx dc=-0.25
op

* common mode from a quarter of VDD below the rail to a quarter above, at Vid 0 and +-0.4 V over the gain
alter vdp dc=0
dc vx -0.25 1.25 $&cm_grid
alter vdp dc=$&vid_half
dc vx -0.25 1.25 $&cm_grid
alter vdp dc=-$&vid_half
dc vx -0.25 1.25 $&cm_grid

* differential input at mid common mode, past the output swing
alter vx dc=0.5
dc vdp -$&vid_span $&vid_span $&vid_pitch

* common-mode tables
setplot dc1
let g = (dc2.v(outp) - dc2.v(outn) - dc3.v(outp) + dc3.v(outn)) / (dc2.v(sp) - dc2.v(sn) - dc3.v(sp) + dc3.v(sn))
let vos_mv = 1000 * (v(outp) - v(outn)) / g
let gate_cm = (v(xdut.gp) + v(xdut.gn)) / 2
let sum_cm = (v(xdut.bp) + v(xdut.bn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let o1_cm = (v(xdut.o1p) + v(xdut.o1n)) / 2
wrdata model_cm.txt g vos_mv gate_cm sum_cm out_cm o1_cm v(xdut.cmc)

* differential transfer
setplot dc4
let vid = v(sp) - v(sn)
wrdata model_vid.txt v(outp) v(outn)
.endc
.end
