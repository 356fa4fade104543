* Stand-in for the top cell in the startup bench. Every quantity that the bench judges is set by a
* parameter: supply and pin currents in power-down, output CM and Vod, gate CM, and the currents that
* the sink chains and the tail diode carry, so the bench's replicas read them back.
.param ipd=0.4u ipin=0.3u ocm_err=5m vod=2m gerr=4m isp=30u isn=50u itail=60u
.subckt haarfa VDD VSS INP INN OUTP OUTN IBIAS PD G4
RG4 G4 VSS 1meg
RB IBIAS VSS 10k
BDD VDD VSS I = v(PD) > 0.3 ? {ipd} : 1m
BIP INP VSS I = v(PD) > 0.3 ? {ipin} : 0
BIN INN VSS I = v(PD) > 0.3 ? {ipin} : 0
BOP OUTP VSS V = v(VDD) / 2 + {ocm_err} + {vod} / 2
BON OUTN VSS V = v(VDD) / 2 + {ocm_err} - {vod} / 2
XIN VDD VSS VBP standin_input
BGP GP VSS V = v(XIN.VREF) + {gerr}
BGN GN VSS V = v(XIN.VREF) + {gerr}
RGP GP VSS 1meg
RGN GN VSS 1meg
.ends haarfa

.subckt standin_input VDD VSS VBP
VREF VREF VSS 0.38
VLOCAL LOCAL VSS 1.2
ISP LOCAL SDP {isp}
XRP1 SDP P1 VSS rppd w=36u l=25.1u
XRP2 P1 P2 VSS rppd w=36u l=25.1u
XRP3 P2 P3 VSS rppd w=36u l=25.1u
XRP4 P3 SWP VSS rppd w=36u l=25.1u
VSWP SWP VSS 0
ISN LOCAL SDN {isn}
XRN1 SDN N1 VSS rppd w=36u l=25.1u
XRN2 N1 N2 VSS rppd w=36u l=25.1u
XRN3 N2 N3 VSS rppd w=36u l=25.1u
XRN4 N3 SWN VSS rppd w=36u l=25.1u
VSWN SWN VSS 0
XTAIL TAIL TAIL LOCAL LOCAL sg13_lv_pmos w=360u l=1u ng=36
ITAIL TAIL VSS {itail}
VBPOUT TAIL VBP 0
.ends standin_input
