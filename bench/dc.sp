HAARFA DC sweep of the source common mode, offset, CMRR and gain flatness
.include ../spice/haarfa.spice
.param vdd=1.2 cm=0 g4=0

* supply, bias, power-down and gain select
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 {g4*vdd}
IBIAS 0 ibias 10u

* source, 1 kOhm per side; VX sweeps the common mode as a fraction of VDD
VX x 0 {cm}
ECM scm 0 x 0 {vdd}
VDP sp scm 0
EDN sn scm sp scm -1
RSP sp inp 1k
RSN sn inn 1k

XDUT vdd 0 inp inn outp outn ibias pd g4 haarfa

* ADC load
COP outp 0 2p
CON outn 0 2p

* starting point of the sweep and a 100 GOhm shunt at every node, without which the operating point
* did not converge at the cold corners, cm 0; at slow_cold the first point also needs more iterations
* than the defaults, or source stepping gives up and the sweep starts from a point with 0.3 to 0.7 mV
* of false offset. At 10 GOhm the shunts on the 49 inner nodes of the 1 MOhm lag resistor pulled CMS
* about 0.5 mV below CMC and the output CM 4 mV low
.option rshunt=1e11 itl1=500 itl2=200
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.o1p)=0.5 v(xdut.o1n)=0.5 v(xdut.d1p)=0.22 v(xdut.d1n)=0.22 v(xdut.cmc)=0.3 v(xdut.xfold.cms)=0.3 v(xdut.gp)=0.38 v(xdut.gn)=0.38 v(xdut.ctl)=0.25

* sink replicas: each sink's degeneration chain and one sink unit, copied at the DUT's node voltages,
* so the sink current and headroom need no device probe inside the extracted core
ERDP rdp 0 xdut.xin.sdp xdut.xin.swp 1
VIDP rdp rdp0 0
XRDP1 rdp0 rdp1 0 rppd w=36u l=25.1u
XRDP2 rdp1 rdp2 0 rppd w=36u l=25.1u
XRDP3 rdp2 rdp3 0 rppd w=36u l=25.1u
XRDP4 rdp3 0 0 rppd w=36u l=25.1u
ERDN rdn 0 xdut.xin.sdn xdut.xin.swn 1
VIDN rdn rdn0 0
XRDN1 rdn0 rdn1 0 rppd w=36u l=25.1u
XRDN2 rdn1 rdn2 0 rppd w=36u l=25.1u
XRDN3 rdn2 rdn3 0 rppd w=36u l=25.1u
XRDN4 rdn3 0 0 rppd w=36u l=25.1u
EMDP mdp 0 xdut.gp 0 1
EMGP mgp 0 xdut.ctl 0 1
EMSP msp 0 xdut.xin.sdp 0 1
XMSP mdp mgp msp 0 sg13_lv_nmos w=288u l=3.5u ng=16
EMDN mdn 0 xdut.gn 0 1
EMSN msn 0 xdut.xin.sdn 0 1
XMSN mdn mgp msn 0 sg13_lv_nmos w=288u l=3.5u ng=16

.control
* where the operating point fails to converge, fall back to a 40 us power-up from a supply step; the
* default pseudo-transient stopped inside the CM loop's 7 us precharge and left the outputs 0.14 V low
optran 1 1 1 100n 40u 0
save v(outp) v(outn) v(sp) v(sn) v(scm) v(vdd) v(g4) i(vdp) i(vidp) i(vidn) v(mdp) v(msp) v(mdn) v(msn)
+ @n.xmsp.nsg13_lv_nmos[vdss] @n.xmsn.nsg13_lv_nmos[vdss]

* an operating point at cm 0 first, which the first sweep starts from
op

* common mode 0 to VDD in 48 steps (25 mV at 1.2 V), at Vid 0 and at the Vid that gives +0.4 V and -0.4 V
* of output in either gain
let half = 0.1 / (1 + v(g4) / v(vdd))
set half = $&half
alter vdp dc=0
dc vx 0 1 0.0208333333
let od = v(outp) - v(outn)
alter vdp dc=$half
dc vx 0 1 0.0208333333
let od = v(outp) - v(outn)
let id = v(sp) - v(sn)
alter vdp dc=-$half
dc vx 0 1 0.0208333333
let od = v(outp) - v(outn)
let id = v(sp) - v(sn)

* offset and gain at each common mode
let g = (dc2.od - dc3.od) / (dc2.id - dc3.id)
let vos = dc1.od / g
let last = length(vos) - 1
let vos_cm0_mv = 1000 * vos[0]
let vos_mid_mv = 1000 * vos[last / 2]
let vos_vdd_mv = 1000 * vos[last]
print vos_cm0_mv vos_mid_mv vos_vdd_mv
let cmrr_db = 20 * log10(v(vdd)[0] / (maximum(vos) - minimum(vos)))
let gain_var_pct = 100 * (maximum(g) - minimum(g)) / mean(g)
print cmrr_db gain_var_pct

* sink current and headroom, output common mode and pin current at the common-mode ends
foreach sweep dc1 dc2 dc3
setplot $sweep
  let isp = i(vidp)
  let isn = i(vidn)
  let hsp = v(mdp) - v(msp) - @n.xmsp.nsg13_lv_nmos[vdss]
  let hsn = v(mdn) - v(msn) - @n.xmsn.nsg13_lv_nmos[vdss]
  let ocm = (v(outp) + v(outn)) / 2 - v(vdd) / 2
end
let e = length(v(outp)) - 1
let isink_cm0_ua = 1e6 * min(min(min(min(min(dc1.isp[0], dc1.isn[0]), dc2.isp[0]), dc2.isn[0]), dc3.isp[0]), dc3.isn[0])
let isink_vdd_ua = 1e6 * min(min(min(min(min(dc1.isp[e], dc1.isn[e]), dc2.isp[e]), dc2.isn[e]), dc3.isp[e]), dc3.isn[e])
let sink_headroom_cm0_mv = 1000 * min(min(min(min(min(dc1.hsp[0], dc1.hsn[0]), dc2.hsp[0]), dc2.hsn[0]), dc3.hsp[0]), dc3.hsn[0])
let sink_headroom_vdd_mv = 1000 * min(min(min(min(min(dc1.hsp[e], dc1.hsn[e]), dc2.hsp[e]), dc2.hsn[e]), dc3.hsp[e]), dc3.hsn[e])
print isink_cm0_ua isink_vdd_ua sink_headroom_cm0_mv sink_headroom_vdd_mv
let ocm_err_mv = 1000 * max(maximum(dc1.ocm), -minimum(dc1.ocm))
let iin_ua = -1e6 * dc1.i(vdp)
let iin_cm0_ua = iin_ua[0]
let iin_vdd_ua = iin_ua[e]
print ocm_err_mv iin_cm0_ua iin_vdd_ua

* offset and pin current against the common mode, for the datasheet
wrdata dc_sweep.txt vos iin_ua
.endc
.end
