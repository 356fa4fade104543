HAARFA bias lines alone, a 10 uA unit on VBP and on VBN into VDD/2
.param vdd=1.2

* supply, bias current, powered up in gain 2
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 0
IBIAS 0 ibias 10u
XDUT vdd 0 ibias pd g4 vbn vbp vbnc vbpc pdn pdb sel2 sel4 haarfa_bias

* one unit of each line, drains held at VDD/2
XPU dp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XNU dn vbn 0 0 sg13_lv_nmos w=20u l=4u ng=2
VDP dp 0 {vdd/2}
VDN dn 0 {vdd/2}

.control
op
let unit_ua = 1e6 * i(vdp)
print unit_ua
let unit_ua = -1e6 * i(vdn)
print unit_ua
.endc
.end
