HAARFA pair-gate pole and the pair's operating point
.include ../spice/haarfa.spice
.param vdd=1.2 cm=0.5 g4=0

* supply, bias, power-down and gain select
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 {g4*vdd}
IBIAS 0 ibias 10u

* source, 1 kOhm per side, differential AC
VCM scm 0 {cm*vdd}
VDP sp scm dc 0 ac 0.5
VDN sn scm dc 0 ac -0.5
RSP sp inp 1k
RSN sn inn 1k

XDUT vdd 0 inp inn outp outn ibias pd g4 haarfa

* ADC load
COP outp 0 2p
CON outn 0 2p

.control
* where the operating point fails to converge, fall back to a 40 us power-up from a supply step; the
* default pseudo-transient stopped inside the CM loop's 7 us precharge and left the outputs 0.14 V low
optran 1 1 1 100n 40u 0
save all @n.xdut.xin.xp1a.nsg13_lv_pmos[vgs] @n.xdut.xin.xp1a.nsg13_lv_pmos[vth] @n.xdut.xin.xp1a.nsg13_lv_pmos[gm]
+ @n.xdut.xin.xp1a.nsg13_lv_pmos[vds] @n.xdut.xin.xp1a.nsg13_lv_pmos[vdss] @n.xdut.xin.xtail.nsg13_lv_pmos[vds] @n.xdut.xin.xtail.nsg13_lv_pmos[vdss]

* operating point of one side of the pair (four units) and of the tail, from the schematic
* (the PMOS model reports VSG and VSD as positive numbers)
op
let pair_vsg_mv = 1000 * @n.xdut.xin.xp1a.nsg13_lv_pmos[vgs]
let pair_vth_mv = 1000 * @n.xdut.xin.xp1a.nsg13_lv_pmos[vth]
let pair_gm_ms = 4000 * @n.xdut.xin.xp1a.nsg13_lv_pmos[gm]
let pair_headroom_mv = 1000 * (@n.xdut.xin.xp1a.nsg13_lv_pmos[vds] - @n.xdut.xin.xp1a.nsg13_lv_pmos[vdss])
let tail_vsd_mv = 1000 * @n.xdut.xin.xtail.nsg13_lv_pmos[vds]
let tail_headroom_mv = 1000 * (@n.xdut.xin.xtail.nsg13_lv_pmos[vds] - @n.xdut.xin.xtail.nsg13_lv_pmos[vdss])
print pair_vsg_mv pair_vth_mv pair_gm_ms pair_headroom_mv tail_vsd_mv tail_headroom_mv

* gate pole: differential gate voltage over differential summing-node voltage
ac dec 40 10k 1G
let h = (v(xdut.gp) - v(xdut.gn)) / (v(xdut.bp) - v(xdut.bn))
let hdb = db(h)
meas ac h_low_db find hdb at=10k
let edge = h_low_db - 3
meas ac gate_pole_hz when hdb=edge fall=1
let gate_pole_mhz = gate_pole_hz / 1e6
print h_low_db gate_pole_mhz
.endc
.end
