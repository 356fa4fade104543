HAARFA idle currents of the adapter's slew boost and of the tail steering, and the gate CM error against CTL
.include ../spice/haarfa.spice
.param vdd=1.2 cm=0.5 g4=0

* supply, bias, power-down and gain select
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 {g4*vdd}
IBIAS 0 ibias 10u

* source, 1 kOhm per side, held at its common mode
VCM scm 0 {cm*vdd}
RSP scm inp 1k
RSN scm inn 1k

XDUT vdd 0 inp inn outp outn ibias pd g4 haarfa

* ADC load
COP outp 0 2p
CON outn 0 2p

.option rshunt=1e11 itl2=200
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.o1p)=0.5 v(xdut.o1n)=0.5 v(xdut.d1p)=0.22 v(xdut.d1n)=0.22 v(xdut.cmc)=0.3 v(xdut.xfold.cms)=0.3 v(xdut.gp)=0.38 v(xdut.gn)=0.38 v(xdut.ctl)=0.25

.control
* where the operating point fails to converge, fall back to a 40 us power-up from a supply step; the
* default pseudo-transient stopped inside the CM loop's 7 us precharge and left the outputs 0.14 V low
optran 1 1 1 100n 40u 0
save all @n.xdut.xin.xpmu.nsg13_lv_pmos[ids] @n.xdut.xin.xstp.nsg13_lv_pmos[ids] @n.xdut.xin.xstn.nsg13_lv_pmos[ids] @n.xdut.xin.xtail.nsg13_lv_pmos[ids]

* device currents, schematic only (the PMOS model reports them as positive numbers)
op
let boost_idle_na = 1e9 * @n.xdut.xin.xpmu.nsg13_lv_pmos[ids]
let steer_share_pct = 100 * (@n.xdut.xin.xstp.nsg13_lv_pmos[ids] + @n.xdut.xin.xstn.nsg13_lv_pmos[ids]) / @n.xdut.xin.xtail.nsg13_lv_pmos[ids]
let vcl_above_vref_mv = 1000 * (v(xdut.xin.vcl) - v(xdut.xin.vref))
let ctl_v = v(xdut.ctl)
let gate_cm_err_mv = 1000 * ((v(xdut.gp) + v(xdut.gn)) / 2 - v(xdut.xin.vref))
print boost_idle_na steer_share_pct vcl_above_vref_mv ctl_v gate_cm_err_mv
.endc
.end
