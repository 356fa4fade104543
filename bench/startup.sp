HAARFA start-up from power-down
.include ../spice/haarfa.spice
.param vdd=1.2 cm=0.5 g4=0

* supply, bias, gain select, power-down released at 5 us
VDD vdd 0 {vdd}
VPD pd 0 PWL(0 {vdd} 5u {vdd} 5.002u 0)
VG4 g4 0 {g4*vdd}
IBIAS 0 ibias 10u

* source, 1 kOhm per side, Vid 0
VCM scm 0 {cm*vdd}
VSP scm sp 0
VSN scm sn 0
RSP sp inp 1k
RSN sn inn 1k

XDUT vdd 0 inp inn outp outn ibias pd g4 haarfa

* ADC load
COP outp 0 2p
CON outn 0 2p

* a looser current tolerance, 0.1 nA; at the cold corners the power-down state crawled at the default
.option abstol=1e-10

* replicas of the sink degeneration chains and of the tail, copied at the DUT's node voltages,
* so the currents need no device probe inside the extracted core and none is drawn from VDD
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
ETG tg 0 xdut.vbp 0 1
ETD td 0 xdut.xin.tail 0 1
ETS tsup 0 vdd 0 1
VIT tsup ts 0
XTAIL td tg ts tsup sg13_lv_pmos w=360u l=1u ng=36

.control
save v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.xin.vref) i(vdd) i(vsp) i(vsn) v(vdd) i(vidp) i(vidn) i(vit)
tran 1n 25u 0 10n

* power-down currents, last microsecond before release
meas tran idd_pd avg i(vdd) from=4u to=5u
meas tran iinp_pd avg i(vsp) from=4u to=5u
meas tran iinn_pd avg i(vsn) from=4u to=5u
let idd_pd_ua = 1e6 * abs(idd_pd)
let iinp_pd_ua = 1e6 * abs(iinp_pd)
let iinn_pd_ua = 1e6 * abs(iinn_pd)
let iin_pd_ua = max(iinp_pd_ua, iinn_pd_ua)
print idd_pd_ua iinp_pd_ua iinn_pd_ua iin_pd_ua

* working point 20 us after release
let ocm = (v(outp) + v(outn)) / 2
let vod = v(outp) - v(outn)
let gcm = (v(xdut.gp) + v(xdut.gn)) / 2 - v(xdut.xin.vref)
let isp = i(vidp)
let isn = i(vidn)
let itail = i(vit)
meas tran ocm_end avg ocm from=24.9u to=25u
meas tran vod_end avg vod from=24.9u to=25u
meas tran gcm_end avg gcm from=24.9u to=25u
meas tran isp_end avg isp from=24.9u to=25u
meas tran isn_end avg isn from=24.9u to=25u
meas tran itail_end avg itail from=24.9u to=25u
meas tran vdd_end avg v(vdd) from=24.9u to=25u
let ocm_err_mv = 1000 * (ocm_end - vdd_end / 2)
let vod_mv = 1000 * vod_end
let gate_cm_err_mv = 1000 * gcm_end
let isink_min_ua = 1e6 * min(isp_end, isn_end)
let tail_ua = 1e6 * abs(itail_end)
print ocm_err_mv vod_mv gate_cm_err_mv isink_min_ua tail_ua
.endc
.end
