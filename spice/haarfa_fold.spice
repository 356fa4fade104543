* HAARFA low-voltage folded cascode
.subckt haarfa_fold VDD VSS D1P D1N O1P O1N CMC VBN VBP VBNC VBPC PDB

* folding sinks, slow part of the CM control through a low-pass, most of the current
XNFP D1P CMS VSS VSS sg13_lv_nmos w=240u l=4u ng=24            ; about 100 uA near weak inversion, so VDSAT stays low at fast_hot
XNFN D1N CMS VSS VSS sg13_lv_nmos w=240u l=4u ng=24              ; as XNFP
XRCS CMC CMS VSS rppd w=0.5u l=1925u                           ; 1 MOhm
XCCS CMS VSS cap_cmim w=52u l=52u                              ; 4 pF beside the 13 to 17 pF of both gates, a lag near 8 kHz

* start-up precharge of the slow path from a replica, for about 7 us after power-down ends
XPFR CMR VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=4              ; 10 uA copy
XNFR CMR CMR VSS VSS sg13_lv_nmos w=22u l=4u ng=2              ; 1/11 of a folding sink, so CMR is the VGS of the nominal folding current
XSWF CMR GO CMS VSS sg13_lv_nmos w=4u l=0.13u                  ; the lag alone took over 20 us to bring CMS up from VSS, and a bypass from CMC made the CM loop unstable
XPFP FAST PDB VDD VDD sg13_lv_pmos w=1u l=0.13u                ; holds FAST at VDD in power-down
XNFD FAST VBN SFD VSS sg13_lv_nmos w=1u l=8u                   ; 0.25 uA once the bias is up
XNFS SFD PDB VSS VSS sg13_lv_nmos w=1u l=0.13u                 ; stacked off switch against leakage from FAST in power-down
XCFD VDD FAST cap_cmim w=45u l=45u                             ; 3 pF to VDD, so FAST also rises with the supply when power comes up with PD low
XIFN FB FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u               ; FAST crosses the inverter's threshold near VDD/2 after about 7 us
XIFP FB FAST VDD VDD sg13_lv_pmos w=1u l=0.13u                 ; twice the NMOS width for a mid-supply threshold
XIGN GO FB VSS VSS sg13_lv_nmos w=0.5u l=0.13u                 ; full-rail gate for the switch
XIGP GO FB VDD VDD sg13_lv_pmos w=1u l=0.13u                   ; as XIFP

* folding sinks, fast part of the CM control
XNCP D1P CMC VSS VSS sg13_lv_nmos w=6u l=2u                    ; 5% of the folding current, so the CM loop crosses over below the differential one
XNCN D1N CMC VSS VSS sg13_lv_nmos w=6u l=2u                      ; as XNCP

* NMOS cascodes
XNKP O1P VBNC D1P VSS sg13_lv_nmos w=48u l=0.5u ng=12          ; 65 uA at the VBNC diode's density
XNKN O1N VBNC D1N VSS sg13_lv_nmos w=48u l=0.5u ng=12            ; as XNKP

* load bias, a degenerated diode of its own
XNLB LB VBN SLB VSS sg13_lv_nmos w=20u l=4u ng=2               ; 10 uA copy
XNLS SLB PDB VSS VSS sg13_lv_nmos w=10u l=0.13u                ; stacked off switch, this copy leaked 0.33 uA at fast_hot in power-down
XPLB LB LB LS VDD sg13_lv_pmos w=40u l=2u ng=4                 ; 1/6 of a load
XRLB VDD LS VSS rppd w=1u l=38.3u                              ; 10 kOhm, 0.1 V
XPLBOFF LB PDB VDD VDD sg13_lv_pmos w=1u l=0.13u               ; minimum switch, holds the loads off in power-down

* PMOS loads and cascodes
XPLP LP LB SP VDD sg13_lv_pmos w=240u l=2u ng=24               ; 60 uA in strong inversion, VDSAT near 0.17 V, so the pair's 45 uA can slew
XPLN LN LB SN VDD sg13_lv_pmos w=240u l=2u ng=24                 ; as XPLP
XRLP VDD SP VSS rppd w=6u l=38.3u                              ; 1.67 kOhm, 0.1 V, the headroom left at slow_cold
XRLN VDD SN VSS rppd w=6u l=38.3u                                ; as XRLP
XPKP O1P VBPC LP VDD sg13_lv_pmos w=48u l=0.5u ng=6            ; 60 uA at the VBPC diode's density
XPKN O1N VBPC LN VDD sg13_lv_pmos w=48u l=0.5u ng=6              ; as XPKP

* wire loads, estimated
CW1 O1P VSS 12f
CW2 O1N VSS 12f
CW3 D1P VSS 2f
CW4 D1N VSS 2f
CW5 LP VSS 2f
CW6 LN VSS 2f
CW7 CMC VSS 2f
CW11 CMS VSS 2f
CW12 FAST VSS 2f
CW15 CMR VSS 2f
CW16 FB VSS 2f
CW17 GO VSS 2f
CW13 SFD VSS 2f
CW14 SLB VSS 2f
CW8 LB VSS 5f
CW9 SP VSS 2f
CW10 SN VSS 2f
.ends haarfa_fold
