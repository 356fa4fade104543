* HAARFA input stage: common-mode adapter and PMOS pair
.subckt haarfa_input VDD VSS SUMP SUMN GP GN D1P D1N ERR CTL VBN VBP PDN PDB

* PMOS pair
XTAIL TAIL VBP VDD VDD sg13_lv_pmos w=240u l=1u ng=24          ; 60 uA, 6 VBP units
XP1 D1P GP TAIL VDD sg13_lv_pmos w=160u l=1u ng=16             ; 30 uA, moderate inversion, VSG near 0.42 V at tt
XP2 D1N GN TAIL VDD sg13_lv_pmos w=160u l=1u ng=16               ; as XP1

* shift resistors
XRSP SUMP GP VSS rppd w=12u l=138.3u                           ; 3 kOhm, 1660 um2 for 0.05% matching
XRSN SUMN GN VSS rppd w=12u l=138.3u                             ; as XRSP

* controlled sinks
XMSP GP CTL SDP VSS sg13_lv_nmos w=1152u l=3.5u ng=64           ; 340 uA at 0.18 V VDS, 4000 um2 for flicker and offset
XMSN GN CTL SDN VSS sg13_lv_nmos w=1152u l=3.5u ng=64            ; as XMSP
XRDP SDP SWP VSS rppd w=37u l=84u                               ; 590 Ohm, 0.2 V degeneration at 340 uA, 3100 um2
XRDN SDN SWN VSS rppd w=37u l=84u                                ; as XRDP
XSWP SWP PDB VSS VSS sg13_lv_nmos w=120u l=0.13u ng=12         ; stacks the sink off in power-down, where it leaked 20 uA into the pins at fast_hot
XSWN SWN PDB VSS VSS sg13_lv_nmos w=120u l=0.13u ng=12           ; as XSWP

* extra currents Ie, 80 uA each
XPEB VBE VBE EB VDD sg13_lv_pmos w=8u l=2u                      ; 10 uA unit diode
XREB VDD EB VSS rppd w=1u l=135.2u                              ; 35 kOhm, 0.35 V degeneration
XNEB VBE VBN VSS VSS sg13_lv_nmos w=20u l=4u ng=2               ; 10 uA from IBIAS
XPEP GP VBE EP VDD sg13_lv_pmos w=64u l=2u ng=8                 ; 8 units
XREP VDD EP VSS rppd w=8u l=134.5u                              ; 1/8 of the unit resistor
XPEN GN VBE EN VDD sg13_lv_pmos w=64u l=2u ng=8                  ; as XPEP
XREN VDD EN VSS rppd w=8u l=134.5u                               ; as XREP
XPEOFF VBE PDB VDD VDD sg13_lv_pmos w=1u l=0.13u                 ; minimum switch, only holds VBE at VDD

* top-source replica, one eighth of a side, I_top = I_sink - Ie
XMSR RX CTL SDR VSS sg13_lv_nmos w=144u l=3.5u ng=8             ; 1/8 sink
XRDR SDR SWR VSS rppd w=4.625u l=84u                            ; 8 times the sink degeneration
XSWR SWR PDB VSS VSS sg13_lv_nmos w=15u l=0.13u ng=2            ; 1/8 of the sinks' switch, so the replica sees the same source resistance
XPER RX VBE ER VDD sg13_lv_pmos w=8u l=2u                       ; one Ie unit, 1/8 of Ie
XRER VDD ER VSS rppd w=1u l=135.2u                               ; unit resistor, as XREB
XPRK TG VSS RX VDD sg13_lv_pmos w=36u l=0.5u ng=2               ; grounded-gate cascode, holds RX near the gate voltage GP
XPTR TG TG VDD VDD sg13_lv_pmos w=216u l=1.75u ng=12            ; 1/8 top source
XPTOFF TG PDB VDD VDD sg13_lv_pmos w=2u l=0.13u                  ; minimum switch, only holds TG at VDD

* top sources
XPTP SUMP TG VDD VDD sg13_lv_pmos w=1728u l=1.75u ng=96         ; weak inversion, VDSAT near 0.1 V at 255 uA, 3000 um2
XPTN SUMN TG VDD VDD sg13_lv_pmos w=1728u l=1.75u ng=96          ; as XPTP

* reference, half from the supply and half from IBIAS so it holds at both extremes
XPRS VDD PDN RT VDD sg13_lv_pmos w=10u l=0.13u                   ; divider switch, open in power-down
XRR1 RT VREF VSS rppd w=1u l=464u                                ; 120 kOhm
XRR2 VREF VSS VSS rppd w=1u l=87.2u                              ; 22.6 kOhm
XPRI VREF VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=4               ; 10 uA into R1 parallel R2
XCR VREF VSS cap_cmim w=20u l=20u                                ; 0.6 pF, filters VREF against supply steps

* error amplifier, pseudo-differential against VREF
XPAT EAS VBP VDD VDD sg13_lv_pmos w=80u l=1u ng=8                ; 20 uA tail
XPA1 EAD GP EAS VDD sg13_lv_pmos w=40u l=2u ng=4                 ; gates above range turn off, so the VREF side drives ERR up
XPA2 EAD GN EAS VDD sg13_lv_pmos w=40u l=2u ng=4                 ; same size as XPA1
XPA3 ERR VREF EAS VDD sg13_lv_pmos w=40u l=2u ng=4               ; same size as XPA1
XPA4 ERR VREF EAS VDD sg13_lv_pmos w=40u l=2u ng=4               ; same size as XPA1
XNAD EAD EAD VSS VSS sg13_lv_nmos w=40u l=2u ng=4                ; weak inversion, so ERR can pull CTL close to VSS
XNAO ERR EAD VSS VSS sg13_lv_nmos w=40u l=2u ng=4                ; as XNAD, 1:1 mirror
XCL ERR VSS cap_cmim w=40u l=40u                                 ; 2.4 pF load, the sink gates add about 80 pF more
XNCOFF CTL PDN VSS VSS sg13_lv_nmos w=4u l=0.13u                 ; no shift current in power-down

* wire loads, estimated
CW1 SUMP VSS 12f
CW2 SUMN VSS 12f
CW3 GP VSS 12f
CW4 GN VSS 12f
CW5 CTL VSS 22f
CW6 ERR VSS 2f
CW7 TG VSS 22f
CW15 RX VSS 2f
CW8 VBE VSS 12f
CW9 VREF VSS 12f
CW10 TAIL VSS 5f
CW11 D1P VSS 5f
CW12 D1N VSS 5f
CW13 EAD VSS 2f
CW14 EAS VSS 2f
CW16 SWP VSS 2f
CW17 SWN VSS 2f
CW18 SWR VSS 2f
.ends haarfa_input
