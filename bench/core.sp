HAARFA input stage alone, offset referred to the source
.include ../spice/haarfa_bias.spice
.include ../spice/haarfa_input.spice
.param vdd=1.2 cm=0

* supply, bias and power-down
VDD vdd 0 {vdd}
VPD pd 0 0
IBIAS 0 ibias 10u
XBIAS vdd 0 ibias pd vbn vbp vbnc vbpc pdn pdb haarfa_bias

* source and gain network seen from each summing node (tap B): (Rs + Rin + Rx) parallel Rf is
* 3.33 kOhm, and the Thevenin source sits at (2 Vcm + VDD/2)/3 with the outputs at VDD/2
VCM tcm 0 {(2*cm*vdd + vdd/2)/3}
VID vid 0 0
EDP tp tcm vid 0 0.5
EDN tn tcm vid 0 -0.5
XRTP tp sump 0 rppd w=14u l=179.5u
XRTN tn sumn 0 rppd w=14u l=179.5u

* ERR drives CTL as in the amplifier; the pair drains sit at the folding node
XDUT vdd 0 sump sumn gp gn d1p d1n ctl ctl vbn vbp pdn pdb haarfa_input
VD1P d1p 0 0.22
VD1N d1n 0 0.22

.control
* drain-current difference at two Vid points, straight-line zero
dc vid -2m 2m 4m
let di = i(vd1p) - i(vd1n)
let vth_os = -2m - di[0] * 4m / (di[1] - di[0])

* to the source through the noise gain of 1.5
let vos_mv = 1.5e3 * vth_os
print vos_mv
.endc
.end
