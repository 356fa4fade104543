HAARFA input noise at 100 kHz, referred to the source, 1 kOhm sources included
.include ../spice/haarfa.spice
.param vdd=1.2 cm=1 g4=0

* supply, bias, power-down and gain select
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 {g4*vdd}
IBIAS 0 ibias 10u

* source, 1 kOhm per side; VDP carries the whole differential signal, so noise is referred to Vid
VCM scm 0 {cm*vdd}
VDP sp scm dc 0 ac 1
VDN sn scm 0
RSP sp inp 1k
RSN sn inn 1k

XDUT vdd 0 inp inn outp outn ibias pd g4 haarfa

* ADC load
COP outp 0 2p
CON outn 0 2p

.control
* where the operating point fails to converge, fall back to a 40 us power-up from a supply step; the
* default pseudo-transient stopped inside the CM loop's 7 us precharge and left the outputs 0.14 V low
optran 1 1 1 100n 40u 0
noise v(outp, outn) VDP lin 1 100k 100k 1
setplot noise1
let vn_nv = 1e9 * inoise_spectrum
print vn_nv
print all > noise.txt

* the same at source CM 0 and VDD/2, printed only; each analysis opens a plot of its own, so the
* figures are carried in variables
op
let half = v(vdd) / 2
set half = $&half
let full = v(vdd)
set full = $&full
alter vcm dc = 0
noise v(outp, outn) VDP lin 1 100k 100k 1
let vn = 1e9 * inoise_spectrum
set vncm0 = $&vn
alter vcm dc = $half
noise v(outp, outn) VDP lin 1 100k 100k 1
let vn = 1e9 * inoise_spectrum
set vnmid = $&vn
echo "vn_cm0_nv = $vncm0"
echo "vn_mid_nv = $vnmid"

* spectrum at source CM VDD, for the datasheet
alter vcm dc = $full
noise v(outp, outn) VDP dec 10 100 100Meg
* the fourth noise run of this deck, so its spectral plot is noise4
wrdata noise_spectrum.txt noise4.inoise_spectrum
.endc
.end
