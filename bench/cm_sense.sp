HAARFA CMFB alone, output CM shift that a full differential swing causes through the sense
.include ../spice/haarfa_bias.spice
.include ../spice/haarfa_cmfb.spice
.param vdd=1.2 vocm={vdd/2}

* supply, bias and power-down
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 0
IBIAS 0 ibias 10u
XBIAS vdd 0 ibias pd g4 vbn vbp vbnc vbpc pdn pdb sel2 sel4 haarfa_bias

* outputs: common mode and a differential swing of up to 0.4 V a side
VCM cm step {vocm}
VSTEP step 0 0
VOD od 0 0
EOP outp cm od 0 0.5
EON outn cm od 0 -0.5
XDUT vdd 0 outp outn cmc vbn pdn pdb haarfa_cmfb

.control
* CMC against the differential swing at CM VDD/2
dc vod -0.8 0.8 0.8
let cmc_neg = dc1.v(cmc)[0]
let cmc_mid = dc1.v(cmc)[1]
let cmc_pos = dc1.v(cmc)[2]

* CMC against the output common mode, 10 mV either side, for the slope that the CM loop works against
dc vstep -0.01 0.01 0.02
let cm_gain = (v(cmc)[1] - v(cmc)[0]) / 0.02

* the output CM shift that brings CMC back, signed, for OUTP 0.4 V above OUTN 0.4 V below; the other
* polarity reads the opposite
let ocm_shift_mv = -1000 * (dc1.cmc_pos - dc1.cmc_mid) / cm_gain
let ocm_shift_neg_mv = -1000 * (dc1.cmc_neg - dc1.cmc_mid) / cm_gain
print cm_gain dc1.cmc_mid
print ocm_shift_mv ocm_shift_neg_mv
.endc
.end
