HAARFA input stage alone, offset referred to the source
.include ../spice/haarfa_bias.spice
.include ../spice/haarfa_input.spice
.param vdd=1.2 cm=0 g4=0

* supply, bias, power-down and gain select
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 {g4*vdd}
IBIAS 0 ibias 10u
XBIAS vdd 0 ibias pd g4 vbn vbp vbnc vbpc pdn pdb sel2 sel4 haarfa_bias

* source and gain network seen from the summing node, with the outputs at VDD/2: in gain 2 tap B,
* (Rs + Rin + Rx) parallel Rf = 3.33 kOhm from (2 Vcm + VDD/2)/3, noise gain 1.5; in gain 4 tap A,
* (Rs + Rin) parallel (Rx + Rf) = 2.4 kOhm from (4 Vcm + VDD/2)/5, noise gain 1.25
.param thevenin_l={g4 > 0.5 ? 129.2e-6 : 179.5e-6}
VCM tcm 0 {g4 > 0.5 ? (4*cm*vdd + vdd/2)/5 : (2*cm*vdd + vdd/2)/3}
VID vid 0 0
EDP tp tcm vid 0 0.5
EDN tn tcm vid 0 -0.5
XRTP tp sump 0 rppd w=14u l={thevenin_l}
XRTN tn sumn 0 rppd w=14u l={thevenin_l}

* both taps on the summing node, since the open switch leaves the other set idle; ERR drives CTL as in
* the amplifier; the pair drains sit at the folding node
XDUT vdd 0 sump sumn sump sumn gp gn d1p d1n ctl ctl vbn vbp pdn pdb sel2 sel4 haarfa_input
VD1P d1p 0 0.22
VD1N d1n 0 0.22

.control
* where the operating point fails to converge, fall back to a 40 us power-up from a supply step; the
* default pseudo-transient stopped inside the CM loop's 7 us precharge and left the outputs 0.14 V low
optran 1 1 1 100n 40u 0
* drain-current difference at two Vid points, straight-line zero
dc vid -2m 2m 4m
let di = i(vd1p) - i(vd1n)
let vth_os = -2m - di[0] * 4m / (di[1] - di[0])

* to the source through the noise gain over the signal gain, 1.5 in gain 2 and 1.25 in gain 4
let noise_gain = 1.5 - 0.25 * v(g4)[0] / v(vdd)[0]
let vos_mv = 1e3 * noise_gain * vth_os
print vos_mv
.endc
.end
