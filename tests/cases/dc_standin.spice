* Stand-in for the top cell in the dc bench: Vod = G(c) * (Vid + vos(c)) with c the source common mode,
* an output CM error and a pin current that move with c, and sink chains of kit rppd, each carrying a known current.
.param g0=2 kg=1m v0=1m v1=1.6667m isp=30u isn=50u vgp=0.38 oc0=3m oc1=0 ip0=-100u ip1=250u
.subckt haarfa VDD VSS INP INN OUTP OUTN IBIAS PD G4
RG4 G4 VSS 1meg
RB IBIAS VSS 10k
RPD PD VSS 1meg
BIP INP VSS I = {ip0} + {ip1} * v(INP)
BIN INN VSS I = {ip0} + {ip1} * v(INN)
BOD OD VSS V = {g0} * (1 + {kg} * (v(INP) + v(INN)) / 2) * (v(INP) - v(INN) + {v0} + {v1} * (v(INP) + v(INN)) / 2)
BOC OC VSS V = {oc0} + {oc1} * (v(INP) + v(INN)) / 2
BOP OUTP VSS V = v(VDD) / 2 + v(OC) + v(OD) / 2
BON OUTN VSS V = v(VDD) / 2 + v(OC) - v(OD) / 2
VGP GP VSS {vgp}
VGN GN VSS {vgp}
VCTL CTL VSS 0.3
XIN VDD VSS standin_input
.ends haarfa

.subckt standin_input VDD VSS
ISP VDD SDP {isp}
XRP1 SDP P1 VSS rppd w=36u l=25.1u
XRP2 P1 P2 VSS rppd w=36u l=25.1u
XRP3 P2 P3 VSS rppd w=36u l=25.1u
XRP4 P3 SWP VSS rppd w=36u l=25.1u
VSWP SWP VSS 0
ISN VDD SDN {isn}
XRN1 SDN N1 VSS rppd w=36u l=25.1u
XRN2 N1 N2 VSS rppd w=36u l=25.1u
XRN3 N2 N3 VSS rppd w=36u l=25.1u
XRN4 N3 SWN VSS rppd w=36u l=25.1u
VSWN SWN VSS 0
.ends standin_input
