* HAARFA low-voltage folded cascode
.subckt haarfa_fold VDD VSS D1P D1N O1P O1N CMC VBN VBP VBNC VBPC PDB

* folding sinks, slow part of the CM control through a low-pass, most of the current
XNFP D1P CMS VSS VSS sg13_lv_nmos w=240u l=4u ng=24            ; about 100 uA near weak inversion, so VDSAT stays low at fast_hot
XNFN D1N CMS VSS VSS sg13_lv_nmos w=240u l=4u ng=24              ; as XNFP
XRCS1 CMC RCS1 VSS rppd w=0.5u l=38.5u                         ; 1 MOhm in all, 1925 um in 50 segments that stand beside the load resistors
XRCS2 RCS1 RCS2 VSS rppd w=0.5u l=38.5u                        ; segment as XRCS1
XRCS3 RCS2 RCS3 VSS rppd w=0.5u l=38.5u                        ; segment as XRCS1
XRCS4 RCS3 RCS4 VSS rppd w=0.5u l=38.5u                        ; segment as XRCS1
XRCS5 RCS4 RCS5 VSS rppd w=0.5u l=38.5u                        ; segment as XRCS1
XRCS6 RCS5 RCS6 VSS rppd w=0.5u l=38.5u                        ; segment as XRCS1
XRCS7 RCS6 RCS7 VSS rppd w=0.5u l=38.5u                        ; segment as XRCS1
XRCS8 RCS7 RCS8 VSS rppd w=0.5u l=38.5u                        ; segment as XRCS1
XRCS9 RCS8 RCS9 VSS rppd w=0.5u l=38.5u                        ; segment as XRCS1
XRCS10 RCS9 RCS10 VSS rppd w=0.5u l=38.5u                      ; segment as XRCS1
XRCS11 RCS10 RCS11 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS12 RCS11 RCS12 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS13 RCS12 RCS13 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS14 RCS13 RCS14 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS15 RCS14 RCS15 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS16 RCS15 RCS16 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS17 RCS16 RCS17 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS18 RCS17 RCS18 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS19 RCS18 RCS19 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS20 RCS19 RCS20 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS21 RCS20 RCS21 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS22 RCS21 RCS22 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS23 RCS22 RCS23 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS24 RCS23 RCS24 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS25 RCS24 RCS25 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS26 RCS25 RCS26 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS27 RCS26 RCS27 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS28 RCS27 RCS28 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS29 RCS28 RCS29 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS30 RCS29 RCS30 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS31 RCS30 RCS31 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS32 RCS31 RCS32 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS33 RCS32 RCS33 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS34 RCS33 RCS34 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS35 RCS34 RCS35 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS36 RCS35 RCS36 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS37 RCS36 RCS37 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS38 RCS37 RCS38 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS39 RCS38 RCS39 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS40 RCS39 RCS40 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS41 RCS40 RCS41 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS42 RCS41 RCS42 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS43 RCS42 RCS43 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS44 RCS43 RCS44 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS45 RCS44 RCS45 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS46 RCS45 RCS46 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS47 RCS46 RCS47 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS48 RCS47 RCS48 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS49 RCS48 RCS49 VSS rppd w=0.5u l=38.5u                     ; segment as XRCS1
XRCS50 RCS49 CMS VSS rppd w=0.5u l=38.5u                       ; segment as XRCS1
XCCS CMS VSS cap_cmim w=74u l=74u                              ; 8 pF beside the 13 to 17 pF of both gates, a lag near 7 kHz; at 4 pF pm_cm read 54.5 deg at ss_cold_low_rlow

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

.ends haarfa_fold
