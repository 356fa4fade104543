HAARFA output stage alone, DC gain at OUT = VDD/2 under the amplifier's load
.include ../spice/haarfa_bias.spice
.include ../spice/haarfa_out.spice
.param vdd=1.2

* supply, bias and power-down
VDD vdd 0 {vdd}
VPD pd 0 0
VG4 g4 0 0
IBIAS 0 ibias 10u
XBIAS vdd 0 ibias pd g4 vbn vbp vbnc vbpc pdn pdb sel2 sel4 haarfa_bias

* load: feedback string to a node near VDD/2 and one CM sense resistor to VOCM
VHALF half 0 {vdd/2}
RFB out half 12k
RCM out half 50k

* stimulus: an ideal loop holds OUT at VDD/2, and the small signal is read as v(out)/v(in), which does
* not depend on what drives the ideal IN node; IN is kept within the rails, since an unbounded loop also
* settled with IN tens of volts below VSS
BIN loop 0 v={vdd/2*(1 + tanh(1000*(v(out) - v(half))))}
VIN in loop dc 0 ac 1
XDUT vdd 0 in out vbp pdn haarfa_out
.nodeset v(in)=0.5 v(out)={vdd/2}

.control
op
let in_v = v(in)
let out_v = v(out)
print in_v out_v
ac lin 1 10 10
let gain_vv = mag(v(out)/v(in))
print gain_vv
.endc
.end
