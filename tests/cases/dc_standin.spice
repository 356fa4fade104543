* Stand-in for the top cell in the dc bench: Vod = G(c) * (Vid + vos(c)) with c the source common mode,
* and kit transistors where the bench reads the sinks and top sources, each forced to a known current.
.param g0=2 kg=1m v0=1m v1=1.6667m isp=30u isn=50u itp=40u itn=60u
.subckt haarfa VDD VSS INP INN OUTP OUTN IBIAS PD
RB IBIAS VSS 10k
RPD PD VSS 1meg
RIP INP VSS 1g
RIN INN VSS 1g
BOD OD VSS V = {g0} * (1 + {kg} * (v(INP) + v(INN)) / 2) * (v(INP) - v(INN) + {v0} + {v1} * (v(INP) + v(INN)) / 2)
BOP OUTP VSS V = v(VDD) / 2 + v(OD) / 2
BON OUTN VSS V = v(VDD) / 2 - v(OD) / 2
XIN VDD VSS standin_input
.ends haarfa

.subckt standin_input VDD VSS
XMSP SP SP VSS VSS sg13_lv_nmos w=10u l=1u
XMSN SN SN VSS VSS sg13_lv_nmos w=10u l=1u
ISP VDD SP {isp}
ISN VDD SN {isn}
XPTP TP TP VDD VDD sg13_lv_pmos w=10u l=1u
XPTN TN TN VDD VDD sg13_lv_pmos w=10u l=1u
ITP TP VSS {itp}
ITN TN VSS {itn}
.ends standin_input
