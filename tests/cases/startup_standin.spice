* Stand-in for the top cell in the startup bench. Every quantity that the bench judges is set by a
* parameter, and the stand-in's own devices run from a local source: supply and pin currents in power-down, output CM and Vod, gate CM, sink and tail currents.
.param ipd=0.4u ipin=0.3u ocm_err=5m vod=2m gerr=4m isp=30u isn=50u itail=60u
.subckt haarfa VDD VSS INP INN OUTP OUTN IBIAS PD
RB IBIAS VSS 10k
BDD VDD VSS I = v(PD) > 0.3 ? {ipd} : 1m
BIP INP VSS I = v(PD) > 0.3 ? {ipin} : 0
BIN INN VSS I = v(PD) > 0.3 ? {ipin} : 0
BOP OUTP VSS V = v(VDD) / 2 + {ocm_err} + {vod} / 2
BON OUTN VSS V = v(VDD) / 2 + {ocm_err} - {vod} / 2
XIN VDD VSS standin_input
BGP GP VSS V = v(XIN.VREF) + {gerr}
BGN GN VSS V = v(XIN.VREF) + {gerr}
RGP GP VSS 1meg
RGN GN VSS 1meg
.ends haarfa

.subckt standin_input VDD VSS
VREF VREF VSS 0.38
VLOCAL LOCAL VSS 1.2
XMSP SP SP VSS VSS sg13_lv_nmos w=10u l=1u
XMSN SN SN VSS VSS sg13_lv_nmos w=10u l=1u
ISP LOCAL SP {isp}
ISN LOCAL SN {isn}
XTAIL T T LOCAL LOCAL sg13_lv_pmos w=10u l=1u
ITAIL T VSS {itail}
.ends standin_input
