HAARFA loop gains, differential, adapter and output common mode, by Tian's method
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

* the top cell, opened at three block ports
XBIAS vdd 0 ibias pd g4 vbn vbp vbnc vbpc pdn pdb sel2 sel4 haarfa_bias
XGAIN 0 inp inn ap an bp bn outpg outng haarfa_gain
XIN vdd 0 ap an bp bn gp gn d1p d1n err ctl vbn vbp pdn pdb sel2 sel4 haarfa_input
XFOLD vdd 0 d1p d1n o1p o1n cmcf vbn vbp vbnc vbpc pdb haarfa_fold
XOUTP vdd 0 o1p outp vbp pdn haarfa_out
XOUTN vdd 0 o1n outn vbp pdn haarfa_out
XCMFB vdd 0 outp outn cmc vbn pdn pdb haarfa_cmfb

* probes: a series voltage and a shunt current at each break, zero at DC
VDMP outp outpg dc 0 ac 0
VDMN outn outng dc 0 ac 0
IDMP 0 outp dc 0 ac 0
IDMN 0 outn dc 0 ac 0
VADP err ctl dc 0 ac 0
IADP 0 err dc 0 ac 0
VCMP cmc cmcf dc 0 ac 0
ICMP 0 cmc dc 0 ac 0

* ADC load
COP outp 0 2p
CON outn 0 2p

* starting point and a 100 GOhm shunt at every node, without which the operating point did not
* converge at the cold corners, cm 0
.option rshunt=1e11
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(o1p)=0.5 v(o1n)=0.5 v(d1p)=0.22 v(d1n)=0.22 v(cmc)=0.3 v(xfold.cms)=0.3 v(gp)=0.38 v(gn)=0.38 v(ctl)=0.25 v(err)=0.25

.control
* where the operating point fails to converge, fall back to a 40 us power-up from a supply step; the
* default pseudo-transient stopped inside the CM loop's 7 us precharge and left the outputs 0.14 V low
optran 1 1 1 100n 40u 0
save all

* differential loop: voltage, then current injection, both antisymmetric
alter VDMP ac=0.5
alter VDMN ac=-0.5
ac dec 40 1k 1G
let va = v(outp) - v(outn)
let ia = i(VDMP) - i(VDMN)
alter VDMP ac=0
alter VDMN ac=0
alter IDMP ac=0.5
alter IDMN ac=-0.5
ac dec 40 1k 1G
let vb = v(outp) - v(outn)
let ib = i(VDMP) - i(VDMN)
alter IDMP ac=0
alter IDMN ac=0

* adapter loop
alter VADP ac=1
ac dec 40 1k 1G
let va = v(err)
let ia = i(VADP)
alter VADP ac=0
alter IADP ac=1
ac dec 40 1k 1G
let vb = v(err)
let ib = i(VADP)
alter IADP ac=0

* output common-mode loop
alter VCMP ac=1
ac dec 40 1k 1G
let va = v(cmc)
let ia = i(VCMP)
alter VCMP ac=0
alter ICMP ac=1
ac dec 40 1k 1G
let vb = v(cmc)
let ib = i(VCMP)
alter ICMP ac=0

* return ratio from the two injections (Middlebrook): Tv from the voltage run, Ti from the current run
let tv = -ac1.va / (ac1.va - 1)
let ti = -(ac2.ib - 1) / ac2.ib
let t_dm = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac3.va / (ac3.va - 1)
let ti = -(ac4.ib - 1) / ac4.ib
let t_ad = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac5.va / (ac5.va - 1)
let ti = -(ac6.ib - 1) / ac6.ib
let t_cm = (tv * ti - 1) / (tv + ti + 2)
let mag_dm = db(t_dm)
let mag_ad = db(t_ad)
let mag_cm = db(t_cm)
let ph_dm = 180 / pi * cph(t_dm)
let ph_ad = 180 / pi * cph(t_ad)
let ph_cm = 180 / pi * cph(t_cm)
meas ac f_dm when mag_dm=0 fall=1
meas ac f_ad when mag_ad=0 fall=1
meas ac f_cm when mag_cm=0 fall=1
meas ac phase_dm find ph_dm at=f_dm
meas ac phase_ad find ph_ad at=f_ad
meas ac phase_cm find ph_cm at=f_cm
meas ac dc_dm_db find mag_dm at=1k
meas ac dc_ad_db find mag_ad at=1k
meas ac dc_cm_db find mag_cm at=1k
let pm_dm_deg = 180 + phase_dm - 360 * floor((phase_dm + 360) / 360)
let pm_adapter_deg = 180 + phase_ad - 360 * floor((phase_ad + 360) / 360)
let pm_cm_deg = 180 + phase_cm - 360 * floor((phase_cm + 360) / 360)
print pm_dm_deg pm_adapter_deg pm_cm_deg

* loop gains for the model bench and the datasheet
wrdata loops_dm.txt t_dm
wrdata loops_adapter.txt t_ad
wrdata loops_cm.txt t_cm
.endc
.end
