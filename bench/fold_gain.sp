HAARFA folded cascode alone, differential transimpedance from the folding nodes to O1
.include ../spice/haarfa_bias.spice
.include ../spice/haarfa_fold.spice
.param vdd=1.2

* supply, bias and power-down
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 0
IBIAS 0 ibias 10u
XBIAS vdd 0 ibias pd g4 vbn vbp vbnc vbpc pdn pdb sel2 sel4 haarfa_bias

* pair drain currents, 45 uA a side, and a differential part of 1 uA per volt of VID
IPP vdd d1p 45u
IPN vdd d1n 45u
VID id 0 0
GDP 0 d1p id 0 1u
GDN d1n 0 id 0 1u

* ideal CM loop in place of the CMFB, holds the O1 common mode at 0.5 V through CMC; CMC is kept
* within the rails so that the loop cannot settle outside them
BCMC cmc 0 v={vdd/2*(1 + tanh(1000*((v(o1p) + v(o1n))/2 - 0.5)))}
XDUT vdd 0 d1p d1n o1p o1n cmc vbn vbp vbnc vbpc pdb haarfa_fold

.control
* where the operating point fails to converge, fall back to a 40 us power-up from a supply step
optran 1 1 1 100n 40u 0
* two points of +-10 nA differential, the transimpedance as a straight line
dc vid -10m 10m 20m
let vod = v(o1p) - v(o1n)
let zt_kohm = 1e-3 * (vod[1] - vod[0]) / 20n
print zt_kohm
.endc
.end
