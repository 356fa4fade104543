HAARFA model block run, first-stage current into the folding outputs against the pair's differential input
.include ../spice/haarfa.spice
.param vdd=1.2 g4=0 sum_cm=0.5 o1_cm=0.47 cmc=0.27

* supply, bias, power-down and gain select
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 {g4*vdd}
IBIAS 0 ibias 10u
XBIAS vdd 0 ibias pd g4 vbn vbp vbnc vbpc pdn pdb sel2 sel4 haarfa_bias

* both taps at the summing nodes' working common mode, VD across them; the adapter closes through its own sinks
VSCM scm 0 {sum_cm}
VD vd 0 0
ESP sump scm vd 0 0.5
ESN sumn scm vd 0 -0.5
XIN vdd 0 sump sumn sump sumn gp gn d1p d1n ctl ctl vbn vbp pdn pdb sel2 sel4 haarfa_input

* folding stage with its outputs and CM control held at the working point
XFOLD vdd 0 d1p d1n o1p o1n cmc vbn vbp vbnc vbpc pdb haarfa_fold
VO1P o1p 0 {o1_cm}
VO1N o1n 0 {o1_cm}
VCMC cmc 0 {cmc}

.option rshunt=1e11
.nodeset v(d1p)=0.22 v(d1n)=0.22 v(gp)=0.38 v(gn)=0.38 v(ctl)=0.25

.control
* where the operating point fails to converge, fall back to a 40 us power-up from a supply step; the
* default pseudo-transient stopped inside the CM loop's 7 us precharge and left the outputs 0.14 V low
optran 1 1 1 100n 40u 0
save i(vo1p) i(vo1n) v(vd)
dc vd -0.4 0.4 0.004
let id = i(vo1p) - i(vo1n)
wrdata model_stage.txt id
.endc
.end
