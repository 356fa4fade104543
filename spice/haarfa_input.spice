* HAARFA input stage: common-mode adapter and PMOS pair
.subckt haarfa_input VDD VSS AP AN BP BN GP GN D1P D1N ERR CTL VBN VBP PDN PDB SEL2 SEL4

* PMOS pair, four units a side for the common-centroid array
XTAIL TAIL VBP STL VDD sg13_lv_pmos w=360u l=1u ng=36          ; 90 uA, 9 VBP units
XTLS STL PDN VDD VDD sg13_lv_pmos w=200u l=0.5u ng=20          ; stacked off switch, the tail leaked 0.1 uA at fast_hot in power-down; 5 mV on
XP1A D1P GP TAIL VDD sg13_lv_pmos w=80u l=1u ng=8              ; 45 uA a side, 320 um2 a side halves the flicker of the 160 um2 first cut
XP1B D1P GP TAIL VDD sg13_lv_pmos w=80u l=1u ng=8              ; unit as XP1A
XP1C D1P GP TAIL VDD sg13_lv_pmos w=80u l=1u ng=8              ; unit as XP1A
XP1D D1P GP TAIL VDD sg13_lv_pmos w=80u l=1u ng=8              ; unit as XP1A
XP2A D1N GN TAIL VDD sg13_lv_pmos w=80u l=1u ng=8              ; as XP1A
XP2B D1N GN TAIL VDD sg13_lv_pmos w=80u l=1u ng=8              ; unit as XP2A
XP2C D1N GN TAIL VDD sg13_lv_pmos w=80u l=1u ng=8              ; unit as XP2A
XP2D D1N GN TAIL VDD sg13_lv_pmos w=80u l=1u ng=8              ; unit as XP2A

* tail steering, takes the tail equally into both folding nodes while the pair gates sit above VCL
XSTP D1P VCL TAIL VDD sg13_lv_pmos w=160u l=1u ng=16           ; half a pair side, its drain adds little to D1 and TAIL stays within 20 mV of VCL + VSG
XSTN D1N VCL TAIL VDD sg13_lv_pmos w=160u l=1u ng=16           ; as XSTP

* shift resistors for gain 2, from tap B, 0.33 kOhm in four 83 Ohm segments
XRSP1 BP RSP1 VSS rppd w=15u l=4.55u                           ; Rsh2 + 3.33 kOhm at tap B keeps the 3.67 kOhm of the gate pole and shift current
XRSP2 RSP1 RSP2 VSS rppd w=15u l=4.55u                         ; segment as XRSP1
XRSP3 RSP2 RSP3 VSS rppd w=15u l=4.55u                         ; segment as XRSP1
XRSP4 RSP3 R2P VSS rppd w=15u l=4.55u                          ; segment as XRSP1
XRSN1 BN RSN1 VSS rppd w=15u l=4.55u                           ; as XRSP1
XRSN2 RSN1 RSN2 VSS rppd w=15u l=4.55u                         ; segment as XRSN1
XRSN3 RSN2 RSN3 VSS rppd w=15u l=4.55u                         ; segment as XRSN1
XRSN4 RSN3 R2N VSS rppd w=15u l=4.55u                          ; segment as XRSN1

* shift resistors for gain 4, from tap A, 2 kOhm in four 500 Ohm segments
XR4P1 AP R4P1 VSS rppd w=15u l=28.6u                           ; Rsh4 + 2.4 kOhm at tap A, above 3.67 kOhm so the shift currents at cm 0 and VDD shrink
XR4P2 R4P1 R4P2 VSS rppd w=15u l=28.6u                         ; segment as XR4P1
XR4P3 R4P2 R4P3 VSS rppd w=15u l=28.6u                         ; segment as XR4P1
XR4P4 R4P3 R4P VSS rppd w=15u l=28.6u                          ; segment as XR4P1
XR4N1 AN R4N1 VSS rppd w=15u l=28.6u                           ; as XR4P1
XR4N2 R4N1 R4N2 VSS rppd w=15u l=28.6u                         ; segment as XR4N1
XR4N3 R4N2 R4N3 VSS rppd w=15u l=28.6u                         ; segment as XR4N1
XR4N4 R4N3 R4N VSS rppd w=15u l=28.6u                          ; segment as XR4N1

* tap switches at the pair-gate end, where the voltage is VREF
XS2P R2P SEL2 GP VSS sg13_lv_nmos w=40u l=0.13u ng=4          ; at least 0.7 V of VGS, 93 Ohm at slow_cold, 0.1 pF on the gate
XS2N R2N SEL2 GN VSS sg13_lv_nmos w=40u l=0.13u ng=4          ; as XS2P
XS4P R4P SEL4 GP VSS sg13_lv_nmos w=40u l=0.13u ng=4          ; as XS2P
XS4N R4N SEL4 GN VSS sg13_lv_nmos w=40u l=0.13u ng=4          ; as XS2P

* controlled sinks, four units a side
XMSPA GP CTL SDP VSS sg13_lv_nmos w=288u l=3.5u ng=16           ; 260 uA at tt and cm 1, 4000 um2 a side for flicker and offset
XMSPB GP CTL SDP VSS sg13_lv_nmos w=288u l=3.5u ng=16          ; unit as XMSPA
XMSPC GP CTL SDP VSS sg13_lv_nmos w=288u l=3.5u ng=16          ; unit as XMSPA
XMSPD GP CTL SDP VSS sg13_lv_nmos w=288u l=3.5u ng=16          ; unit as XMSPA
XMSNA GN CTL SDN VSS sg13_lv_nmos w=288u l=3.5u ng=16           ; as XMSPA
XMSNB GN CTL SDN VSS sg13_lv_nmos w=288u l=3.5u ng=16          ; unit as XMSNA
XMSNC GN CTL SDN VSS sg13_lv_nmos w=288u l=3.5u ng=16          ; unit as XMSNA
XMSND GN CTL SDN VSS sg13_lv_nmos w=288u l=3.5u ng=16          ; unit as XMSNA

* sink degeneration, 733 Ohm in four segments
XRDP1 SDP RDP1 VSS rppd w=36u l=25.1u                          ; 0.19 V at 260 uA, as much as the sink headroom allows at fast_hot
XRDP2 RDP1 RDP2 VSS rppd w=36u l=25.1u                         ; segment as XRDP1
XRDP3 RDP2 RDP3 VSS rppd w=36u l=25.1u                         ; segment as XRDP1
XRDP4 RDP3 SWP VSS rppd w=36u l=25.1u                          ; segment as XRDP1
XRDN1 SDN RDN1 VSS rppd w=36u l=25.1u                          ; as XRDP1
XRDN2 RDN1 RDN2 VSS rppd w=36u l=25.1u                         ; segment as XRDN1
XRDN3 RDN2 RDN3 VSS rppd w=36u l=25.1u                         ; segment as XRDN1
XRDN4 RDN3 SWN VSS rppd w=36u l=25.1u                          ; segment as XRDN1
XSWP SWP PDB VSS VSS sg13_lv_nmos w=120u l=0.13u ng=12         ; stacks the sink off in power-down, where it leaked 20 uA into the pins at fast_hot
XSWN SWN PDB VSS VSS sg13_lv_nmos w=120u l=0.13u ng=12           ; as XSWP

* extra currents Ie, 90 uA each
XPEB VBE VBE EB VDD sg13_lv_pmos w=10u l=1u                     ; 10 uA unit diode, VDSAT near 0.17 V
XREB VDD EB VSS rppd w=1u l=155.4u                              ; 40 kOhm, 0.4 V degeneration
XNEB VBE VBN SEB VSS sg13_lv_nmos w=20u l=4u ng=2               ; 10 uA from IBIAS
XNEBS SEB PDB VSS VSS sg13_lv_nmos w=10u l=0.13u                ; stacked off switch, XNEB leaked 0.34 uA from VBE at fast_hot in power-down
XPEP GP VBE EP VDD sg13_lv_pmos w=90u l=1u ng=9                 ; 9 units, the reverse shift at cm 0 and low rppd plus 20 uA for the sink
XREP VDD EP VSS rppd w=9u l=153.9u                              ; 1/9 of the unit resistor
XPEN GN VBE EN VDD sg13_lv_pmos w=90u l=1u ng=9                  ; as XPEP
XREN VDD EN VSS rppd w=9u l=153.9u                               ; as XREP
XPEOFF VBE PDB VDD VDD sg13_lv_pmos w=1u l=0.13u                 ; minimum switch, only holds VBE at VDD

* one more Ie unit each in gain 4, its gates switched between VBE and VDD
XPE4P GP VB4 E4P VDD sg13_lv_pmos w=10u l=1u                    ; unit as XPEB, the reverse shift through Rsh4 at cm 0 outgrows the nine units
XRE4P VDD E4P VSS rppd w=1u l=155.4u                            ; as XREB
XPE4N GN VB4 E4N VDD sg13_lv_pmos w=10u l=1u                    ; as XPE4P
XRE4N VDD E4N VSS rppd w=1u l=155.4u                            ; as XREB
XNT4 VBE SEL4 VB4 VSS sg13_lv_nmos w=1u l=0.13u                 ; transmission gate, carries no current
XPT4 VBE SEL2 VB4 VDD sg13_lv_pmos w=1u l=0.13u                 ; passes VBE at VDD in power-down
XPOFF4 VB4 SEL4 VDD VDD sg13_lv_pmos w=1u l=0.13u               ; holds the two units off in gain 2

* reference, half from the supply and half from IBIAS so it holds at both extremes
XPRS VDD PDN RT VDD sg13_lv_pmos w=10u l=0.5u                    ; divider switch, open in power-down, long because at 0.13 um it leaked 63 nA at fast_hot
XRR1 RT VCT VSS rppd w=1u l=407.4u                               ; 105.3 kOhm
XRR3 VCT VREF VSS rppd w=1u l=56.4u                              ; 14.7 kOhm, the tap 87 to 115 mV above VREF from 1.08 to 1.32 V
XRR2 VREF VSS VSS rppd w=1u l=87.2u                              ; 22.6 kOhm
XPRI VREF VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=4               ; 10 uA into R1 parallel R2
XCR VREF VSS cap_cmim w=20u l=20u                                ; 0.6 pF, filters VREF against supply steps

* steering gate VCL, a low-pass of the tap
XRCL VCT VCL VSS rppd w=0.5u l=385u                              ; 200 kOhm, so the steering devices' gate charge during a CM step stays off VREF
XCCL VCL VSS cap_cmim w=45u l=45u                                ; 3 pF

* error amplifier, pseudo-differential against VREF
XPAT EAS VBP SAT VDD sg13_lv_pmos w=120u l=1u ng=12              ; 30 uA tail, 5 uA in each of the six 40/2 units
XPATS SAT PDN VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4              ; stacked off switch as XTLS
XPA1 EAD GP EAS VDD sg13_lv_pmos w=40u l=2u ng=4                 ; gates above range turn off, so the VREF side drives ERR up
XPA2 EAD GN EAS VDD sg13_lv_pmos w=40u l=2u ng=4                 ; same size as XPA1
XPA3 ERR VREF EAS VDD sg13_lv_pmos w=40u l=2u ng=4               ; same size as XPA1
XPA4 ERR VREF EAS VDD sg13_lv_pmos w=40u l=2u ng=4               ; same size as XPA1
XNAD EAD EAD VSS VSS sg13_lv_nmos w=50u l=2u ng=5                 ; W/L 25 centres the gate CM error between cm 0 and cm 1; at 100/4 its pole cost pm_adapter 6 degrees in gain 4
XNAO ERR EAD VSS VSS sg13_lv_nmos w=50u l=2u ng=5                 ; as XNAD, 1:1 mirror
XCL ERR VSS cap_cmim w=40u l=40u                                 ; 2.4 pF load, the sink gates add about 80 pF more
XNCOFF CTL PDN VSS VSS sg13_lv_nmos w=4u l=0.13u                 ; no shift current in power-down

* slew boost, sense units on both sides of the tail
XPA5 BSU VREF EAS VDD sg13_lv_pmos w=40u l=2u ng=4               ; VREF side, 5 uA at balance and 10 uA with the gates far above VREF
XPA6 VSS GP EAS VDD sg13_lv_pmos w=20u l=2u ng=2                 ; gate side, half a unit each so that both sides stay equal
XPA7 VSS GN EAS VDD sg13_lv_pmos w=20u l=2u ng=2                 ; as XPA6

* up boost into CTL, two thresholds so that it carries nothing near balance
XNTU BSU VBN VSS VSS sg13_lv_nmos w=15u l=4u ng=2                ; 7.5 uA, 3/4 of the VBN unit
XNDU BSU BSU VSS VSS sg13_lv_nmos w=1u l=4u                      ; narrow and long, as 2/1 with a 12/1 mirror it conducted at the working point at 105 C
XNMU BPU BSU VSS VSS sg13_lv_nmos w=6u l=4u                      ; 1:6
XPBL BPU VBP SPU VDD sg13_lv_pmos w=4u l=1u                      ; 1 uA, absorbs what XNMU leaks inside the dead zone
XPDU BPU BPU SPU VDD sg13_lv_pmos w=4u l=0.5u
XPMU ERR BPU SPU VDD sg13_lv_pmos w=24u l=0.5u ng=4              ; 1:6, up to 84 uA
XPUS SPU PDN VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4              ; stacked off switch, XPMU took 0.75 uA from VDD into CTL at fast_hot in power-down
XNUOFF BSU PDN VSS VSS sg13_lv_nmos w=1u l=0.13u                 ; minimum switch, holds the boost off in power-down

.ends haarfa_input
