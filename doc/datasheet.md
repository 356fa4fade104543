# HAARFA datasheet

HAARFA is a fully differential amplifier for IHP SG13G2 that drives the SAR ADC of a bridge-sensor chip
from a 1.2 V supply, at a closed-loop gain of 2 V/V with G4 low and 4 V/V with G4 high, the second
setting for bridges of half the output. The bridge drives it through 1 kOhm a side, and its source
common mode may sit anywhere from 0 V to VDD. An input common-mode adapter sinks a controlled current
through a shift resistor on each side, so that the gates of the one PMOS input pair stay at
VREF = 0.38 V whatever the source common mode, while the differential signal passes unchanged. This is the
adapter of Duque-Carrillo et al., "1-V Rail-to-Rail Operational Amplifiers in Standard CMOS Technology",
Section III. Behind the pair come a folded cascode and two class-A Miller output stages, with an output
common-mode loop that holds the outputs at VDD/2. The gain network is on chip, one string a side from the
source to the opposite output (Rin 2 kOhm, tap A, Rx 2 kOhm, tap B, Rf 10 kOhm). The shift resistors hang
from tap B in gain 2 (Rsh2, 0.33 kOhm) and from tap A in gain 4 (Rsh4, 2 kOhm), each joined to the pair
gate by an NMOS switch at VREF. They carry only common-mode current, so the chosen tap is the differential
virtual ground. The source resistance is part of the gain: OUTP - OUTN = Rf / (Rs + Rin + Rx) x (INP - INN
source voltages) in gain 2, and (Rx + Rf) / (Rs + Rin) x (INP - INN) in gain 4.

A step of the source CM of VDD in 10 ns briefly cuts the pair off, because the adapter cannot follow it at
once. A slew boost in the adapter's error amplifier brings the pair gates back within tens of nanoseconds,
and while the gates are above VCL (about 0.1 V above VREF) the pair's tail flows equally into both folding
nodes, so that the outputs stay near VDD/2 (the cm_step row).

The signal sources carry the adapter's shift current. Each input pin takes current from the bridge at a
high source common mode and gives current into it at a low one (the table further down), equal on the
two sides, so the bridge sees a common-mode load and, through any imbalance of its own resistances, an
offset.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V analog supply (1.08 to 1.32 V) and ground |
| INP, INN | input | Signal inputs, driven through 1 kOhm per side; OUTP - OUTN = 2 (INP - INN) with G4 low, 4 (INP - INN) with G4 high |
| OUTP, OUTN | output | Outputs to the ADC, common mode at VDD/2, 2 pF each |
| IBIAS | input | 10 uA reference current into the chip, sunk by an NMOS diode |
| PD | input | Power-down, active high, CMOS level |
| G4 | input | Gain select, CMOS level: low for 2 V/V, high for 4 V/V; static between conversions, and the outputs settle within 1 us of a change |

## Electrical characteristics

Every figure below is from `signoff run` of every configuration in a fresh clone of commit 79c246d on
2026-12-27 (signoff 1.6c; signoff/haarfa.toml SIGNOFF PASS), unless the text says otherwise. Every row
simulates the whole amplifier with its blocks extracted: each of the six blocks from its own layout
(capacitance only, the fingers of each device merged into one as the kit's ng form has them), joined by
wires estimated as capacitors from the top layout's lengths. The drawn top cell extracted flat, its
fingers merged, settles later than the settling row gives, most in gain 2 at fast_hot with the source CM at
0 V, and within 250 ns, so an ADC's acquisition time is set from the 250 ns limit. "Model" means the
real-number model, whose parameters the model bench takes from block runs of that same circuit at the same
corner, in both gains. Typical is tt with the source CM at VDD/2 where the row sweeps the CM,
worst is over tt, slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 105 C) and the source CMs 0,
VDD/2 and VDD that the row names. Mismatch rows are 30 fixed-seed samples at tt.

| Parameter | Limit | Gain 2 typical | Gain 2 worst | Gain 4 typical | Gain 4 worst | Worst at, gain 2 / gain 4 | Bench |
|---|---|---|---|---|---|---|---|
| Closed-loop gain at tt | 1.99 to 2.01 V/V, 3.98 to 4.02 V/V | 1.9978 | 1.9977 | 3.9934 | 3.9934 | tt cm 1 / tt cm 0.5 | step |
| Closed-loop gain, every corner | 1.9 to 2.1 V/V, 3.8 to 4.2 V/V | 1.9978 | 1.9585 | 3.9934 | 3.8656 | fast_hot cm 1 / fast_hot cm 0 | step |
| 0.1% settling, 0.8 Vppd output step | at most 250 ns | 177.5 ns | 184.2 ns | 221.9 ns | 234.8 ns | fast_hot cm 1 / slow_cold cm 0 | step |
| Offset sigma, source CM 0 V | at most 2 mV | 0.76 mV | 0.76 mV | 0.73 mV | 0.73 mV | tt, 30 samples | dc |
| Offset sigma, source CM VDD/2 | at most 2 mV | 0.71 mV | 0.71 mV | 0.66 mV | 0.66 mV | tt, 30 samples | dc |
| Offset sigma, source CM VDD | at most 3.5 mV | 0.74 mV | 0.74 mV | 0.74 mV | 0.74 mV | tt, 30 samples | dc |
| Offset sigma at VDD/2 (stretch) | at most 1 mV | 0.71 mV | 0.71 mV | | | tt, 30 samples | dc |
| DC CMRR, source CM 0 V to VDD, each sample | at least 48 dB | 68.3 dB (median) | 56.5 dB | 72.4 dB (median) | 53.9 dB | tt sample 11 / sample 11 | dc |
| Gain change over source CM 0 V to VDD | at most 0.3% | 0.009% | 0.017% | 0.003% | 0.019% | slow_cold / slow_cold | dc |
| Phase margin, differential loop | at least 50 deg | 61.4 deg | 57.4 deg | 66.8 deg | 64.0 deg | fast_hot cm 0 / fast_hot cm 0 | loops |
| Phase margin, adapter loop | at least 50 deg | 67.2 deg | 63.3 deg | 63.1 deg | 59.4 deg | slow_cold cm 0.5 / slow_cold cm 0.5 | loops |
| Phase margin, output CM loop | at least 50 deg, own bound 55 | 65.5 deg | 64.3 deg | 65.4 deg | 64.4 deg | slow_cold cm 0 / slow_cold cm 0 | loops |
| Start-up after power-down | working | working | working | working | working | every corner and CM | startup |
| Input noise at 100 kHz, source CM VDD | at most 60 nV/rtHz | 46.6 nV/rtHz | | 44.9 nV/rtHz | | tt only | noise |
| Supply current, 1.2 V, 27 C | at most 2 mA | 0.98 mA | | 1.00 mA | | tt only | supply |
| Model against transistors, 0.1% settling | at most 15% | 3.1% | 5.3% | 0.7% | 2.4% | slow_cold / slow_cold | model |
| THD, 1.6 Vppd at 10 kHz, CM swept (stretch in gain 2) | at most -70 dBc | -85.7 dBc | -81.4 dBc | -81.4 dBc | -75.9 dBc | slow_cold / slow_cold | model |
| Model speed, CPU time on the full-swing record (stretch) | at least 1000 times the transistors | 8962 times | | | | tt only | model |
| Supply current with PD high | at most 1 uA | 0.006 uA | 0.87 uA | 0.006 uA | 0.87 uA | fast_hot cm 0 | startup |
| Current into either input pin, PD high | at most 1 uA | 0.009 uA | 0.82 uA | 0.009 uA | 0.82 uA | fast_hot cm 1 | startup |
| Output CM against VDD/2, over the CM sweep | at most 10 mV | 1.8 mV | 3.5 mV | 1.8 mV | 3.4 mV | slow_cold | dc |
| Sink VDS - VDSAT, source CM 0 V | at least 30 mV | 242 mV | 207 mV | 243 mV | 207 mV | fast_hot | dc |
| Sink VDS - VDSAT, source CM VDD | at least 30 mV | 81 mV | 38.8 mV | 80 mV | 40.3 mV | fast_hot | dc |
| Least sink current, source CM 0 V | at least 20 uA | 38.5 uA | 27.0 uA | 38.4 uA | 28.5 uA | slow_cold | dc |
| Recovery after a source-CM step of VDD, worse edge | at most 1000 ns | 351 ns | 411 ns | 384 ns | 458 ns | fast_hot | cm_step |
| THD, 1.6 Vppd at 10 kHz, source CM held fixed | at most -70 dBc | -85.2 dBc | -79.5 dBc | -80.9 dBc | -73.4 dBc | slow_cold cm 1 | swing |
| Settling after a G4 edge into this gain, Vid 0.1 V | at most 1000 ns | 161.3 ns | 199.3 ns | 220.6 ns | 233.7 ns | fast_hot cm 0 / tt cm 0 | mode |
| Input stage alone, offset sigma at the source | at most 1.41 mV | 0.77 mV | 0.77 mV | | | tt, cm 0.5, 30 samples | core |

The rows from the power-down supply current onwards, but the last, are the project's own rows, as are the
55-degree bound of the output CM loop, every gain-4 row and the model's speed. The model's swept THD in
gain 4 is printed and no row holds it. The last row is the drawn core's own
configuration (signoff/haarfa_input.toml), with the same run's DRC (no error) and LVS (match). The gain-4
settling is met with 15.2 ns to spare at slow_cold, cm 0, with the nulling resistor at 2 kOhm and Cc at
4.4 pF (doc/notes/gain-4-settling-on-the-extracted-core.md). Magic's finger-by-finger netlist lists each
finger as a device of its own, so that the large devices carry more of the outer fringe capacitance, which
the kit's model divides by ng, than in the kit's multi-finger form. On the blocks' netlists in that form the
same step read 254.0 ns with 2 kOhm and 4.7 pF against 237.5 ns on the merged form
(doc/notes/extracted-fingers-slow-the-benches.md). With 4.4 pF the gain-4 step on the drawn top cell's
flat netlist in that form misses 250 ns at tt and fast_hot with the source CM at VDD, and at slow_cold and
fast_hot at VDD/2. The rows are met in the kit's multi-finger form, which is how the PCells are drawn, so a
netlist for simulation must have each device's fingers merged as the project's netlists do.

At the six corner crossings (doc/crossings.md, `make crossings` on the same commit) the full-swing THD
misses -70 dBc at 105 C and 1.08 V: -64.0 dBc at ff and -64.1 at fs in gain 2, -59.0 at both in gain 4,
at source CM VDD. There the outputs come within 0.14 V of each rail and the first-stage output swings
across most of the room between its two cascodes. It is open in signoff/pending. Gain 4's settling
(243.9 ns at worst, ff_hot_high_rhigh) and the design's own 55-degree bound on the output CM loop (59.1
degrees at worst, ss_cold_low_rlow) are met there.

The model bench printed these settling times (0.1% of the 0.8 Vppd step, the worse of the two edges),
transistors (blocks extracted and joined by estimated wire loads) and model:

| Corner | Gain | cm 0 | cm 0.5 | cm 1 | Worst error |
|---|---|---|---|---|---|
| tt | 2 | 173.5 / 168.2 ns | 177.5 / 173.2 ns | 180.7 / 176.6 ns | 3.1% |
| slow_cold | 2 | 176.0 / 166.7 ns | 177.8 / 168.6 ns | 143.9 / 139.2 ns | 5.3% |
| fast_hot | 2 | 173.5 / 172.4 ns | 179.0 / 178.3 ns | 184.2 / 184.4 ns | 0.6% |
| tt | 4 | 230.5 / 229.3 ns | 221.9 / 222.4 ns | 189.0 / 187.7 ns | 0.7% |
| slow_cold | 4 | 234.8 / 229.1 ns | 186.6 / 183.7 ns | 203.0 / 198.6 ns | 2.4% |
| fast_hot | 4 | 231.8 / 233.1 ns | 225.3 / 227.4 ns | 189.3 / 190.2 ns | 0.9% |

![Step response](step_response.png)

A source-CM step from 0 to VDD and back, 10 ns edges at Vid = 0.1 V, recovered to 0.2 mV of Vod within the
times below (cm_step bench of the same run). `make review` ran the same bench with steps of a tenth, a
quarter and half of VDD (2026-12-25, commit ab182fc, every block extracted): 123 to 141 ns, 204 to 229 ns
and 248 to 268 ns over the three corners in gain 2, and 154 to 190 ns, 250 to 284 ns and 290 to 346 ns in
gain 4.

| Corner | Gain | Rising edge | Falling edge | Peak Vod error | Output CM excursion |
|---|---|---|---|---|---|
| tt | 2 | 305 ns | 351 ns | 4.1 mV | 35 mV |
| slow_cold | 2 | 272 ns | 310 ns | 2.9 mV | 48 mV |
| fast_hot | 2 | 360 ns | 411 ns | 4.2 mV | 44 mV |
| tt | 4 | 345 ns | 384 ns | 4.8 mV | 43 mV |
| slow_cold | 4 | 305 ns | 400 ns | 3.8 mV | 55 mV |
| fast_hot | 4 | 414 ns | 458 ns | 5.5 mV | 48 mV |

![Source-CM step](cm_step.png)

## Model

The real-number model (model/haarfa_model.sv, README's Model section) carries, in both gains: the gain
and offset against source CM from the static transfer, the pair-gate pole, the pair's tanh with its
limiting current, a Miller integrator whose leak carries the output stage's swing, the Miller zero, the
network's direct transmission to the outputs, the adapter's holding range and crossover, and the output CM
loop as one pole at its crossover. It leaves out the mismatch offset, noise, any distortion of the gain
network, the adapter's error at Vod during a source-CM step, and the output CM loop's two paths and their
limits. Its settling agreement is in the table above, and its speed in the last row of the characteristics:
on the swing bench's record at tt the transistors took 68.5 CPU seconds per simulated ms and the model, in
Verilator, 7.6 ms. On the same record at tt, source CM VDD, gain 2, the transistors read -84.7 dBc and the
model -85.4 dBc.

The model bench fits the differential loop gain from 1 kHz to three times its crossover with
T0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)), reads the first stage's current against the pair's differential
input, and fits the closed loop's direct transmission H0 = H (1 + T) - gain T as (b0 + b1 s) / (1 + a1 s +
a2 s^2) from a thirtieth of the closed loop's bandwidth to the bandwidth. These are its parameters at
source CM VDD/2 in the run above, gain 2 / gain 4 (a negative zero lies in the right half-plane). The slew
rate is the first stage's limiting current over the equivalent Miller capacitance that the fit implies.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| DC loop gain T0 | 990 / 605 | 1392 / 836 | 514 / 326 |
| First pole p1 | 8.7 / 8.4 kHz | 6.5 / 6.3 kHz | 15.5 / 14.6 kHz |
| Second pole p2 | 13.5 / 11.1 MHz | 14.4 / 11.1 MHz | 12.9 / 11.2 MHz |
| Zero z | 463 / -2024 MHz | 123 / 147 MHz | -161 / -106 MHz |
| Pair transconductance | 0.856 / 0.820 mS | 0.978 / 0.940 mS | 0.723 / 0.692 mS |
| First-stage limiting current | 80.8 / 78.1 uA | 77.2 / 74.3 uA | 82.1 / 79.1 uA |
| Equivalent Miller capacitance | 5.3 / 5.1 pF | 5.7 / 5.5 pF | 4.9 / 4.7 pF |
| Differential slew rate | 15.2 / 15.2 V/us | 13.5 / 13.4 V/us | 16.8 / 16.7 V/us |
| Direct transmission at low frequency, b0 | -0.061 / +0.071 | -0.054 / +0.100 | -0.072 / +0.039 |
| Its poles, a complex pair | 11.1 / 5.2 MHz | 11.1 / 4.5 MHz | 11.0 / 6.0 MHz |
| Adapter loop crossover | 3.3 / 3.6 MHz | 3.9 / 4.3 MHz | 2.6 / 2.9 MHz |
| Output CM loop crossover | 1.09 / 1.11 MHz | 0.91 / 0.92 MHz | 1.12 / 1.15 MHz |
| Source CM over which the adapter holds | -0.125 / -0.15 to 1.25 VDD | -0.125 / -0.15 to 1.25 VDD | 0.05 / -0.05 to 1.25 VDD |

The direct transmission is what the closed loop passes to the outputs besides gain T / (1 + T). It
matters only where T is small, near the closed loop's bandwidth, and there it made the model's gain-4
step overshoot as the transistors' does (doc/notes/model-gain-4-step-and-the-direct-term.md).

The adapter holds where it still takes up more than half of a CM change at the summing nodes. The block
run sweeps the source CM from -0.25 to 1.25 of VDD, so 1.25 is the end of the sweep, not a limit found. At
fast_hot the lower end lies just above 0 V in gain 2: there the sinks carry about 50 uA with CTL near 0.07 V
and the error amplifier's output mirror is in triode. The gate CM is still within 8.2 mV of VREF at source
CM 0 there in gain 2 and 9.9 mV in gain 4 (startup bench), and the design review's boost_idle run follows
the error below 0 V (doc/design_review.rst, R24).

![Loop gains](loop_gains.png)

## Error budget

### Offset

The offset rows are the sigma of 30 mismatch samples of the whole amplifier. The drawn core's own row
simulates the input stage alone (adapter and pair) with the same seeds, and the design review's sinks-only
run (`make review`, schematic, 2026-12-25, on the landed gain-4 circuit and again on commit ab182fc, with the
same sigmas) keeps mismatch on the adapter
sinks and their resistors only. The rest is what the whole amplifier adds beyond the input stage (folding
stage, output stages, CM loop, gain-network resistors), taken as the root of the difference of the
squares. All of it is gain 2.

| Contribution, sigma at tt | cm 0 | cm 0.5 | cm 1 | Run |
|---|---|---|---|---|
| Adapter sinks and their resistors only | 0.33 mV | 0.51 mV | 0.62 mV | make review (schematic) |
| Input stage alone, sinks included | 0.64 mV | 0.77 mV | not run | core row, the run above |
| Rest of the amplifier | 0.41 mV | not known | not known | difference of the two rows |
| Whole amplifier | 0.76 mV | 0.71 mV | 0.74 mV | dc, the run above |

Each of these sigmas comes from 30 samples, so it carries about 13% of statistical uncertainty, and a change
of the netlist deals the fixed seeds to the devices afresh: the whole amplifier read 0.75, 0.72 and 0.77 mV
with 4.7 pF and 1.75 kOhm in the output stages (commit c6bcb84), 0.77, 0.80 and 1.05 mV
before the blocks other than the core were drawn, and 0.93, 1.00 and 1.20 mV before the second gain
setting. At VDD/2 the whole amplifier now reads below the input stage alone, so the rest of the amplifier
is known only to within that scatter. Gain 4 reads 0.73, 0.66 and 0.74 mV, lower because the amplifier's
own offset reaches the source through 5/4 rather than 3/2.

A further term is systematic and lies outside the amplifier: the input-pin current flows through each side's
source resistance, so an imbalance dRs between the two sides adds dRs x Iin to the input offset. At tt
this is 0.07 mV per ohm at source CM 0 V and 0.15 mV per ohm at VDD in gain 2, 0.09 and 0.16 in gain 4,
and at fast_hot up to 0.18 and 0.20 mV per ohm (pin currents from the dc bench of the run above). A bridge
whose two output resistances differ by 5 ohm thus adds up to about 1 mV at a source CM of VDD. The benches
drive both sides through exactly 1 kOhm, so no row includes it.

![Offset against source CM](offset_samples.png)

### CMRR

With no mismatch the offset does not move over the source CM: the dc bench at tt without samples (the run
above) printed 185.5 dB, which is the limit of the simulation's precision. The CMRR row is therefore set
by mismatch. Its worst sample, 56.5 dB in gain 2, moves the offset by 1.8 mV over the 1.2 V sweep. The sinks-only run gives 0.39 mV sigma of that change, so much of the CM dependence comes from the
sinks and the shift resistors, whose currents rise with the source CM.

The source imbalance adds dRs x dIin, where dIin is the change of the pin current over the sweep: 222 uA at
tt and 261 uA at fast_hot in gain 2, 251 and 294 uA in gain 4. One ohm of imbalance alone limits the CMRR
to 20 log10(1.2 V / 0.22 mV) = 75 dB at tt in gain 2, and 10 ohm to 55 dB.

### Gain error

The gain is set by the resistor ratio, Rf / (Rs + Rin + Rx) in gain 2 and (Rx + Rf) / (Rs + Rin) in gain
4, with Rs the bridge's 1 kOhm, which does not follow the kit's rppd corners. The review run `gain_network`
(`make review`, schematic of the gain network alone, 2026-12-25) printed the resistances and the ideal
ratios. The loop gain T0 at cm 0.5 is the model bench's fit in gain 2 and the loops bench's loop gain at
1 kHz in gain 4, both from the run above.

| Term at cm 0.5 | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| Rin + Rx, Rf | 4002, 10006 Ohm | 4360, 10899 Ohm | 3659, 9147 Ohm | gain_network |
| Gain 2: ratio Rf / (1 kOhm + Rin + Rx) | 2.0002 | 2.0336 | 1.9634 | gain_network |
| Gain 2: finite loop gain, T0 / (1 + T0) | -0.101% (T0 990) | -0.072% (1392) | -0.194% (514) | model bench fit |
| Gain 2: ratio times T0 / (1 + T0) | 1.9982 | 2.0321 | 1.9596 | from the two above |
| Gain 2: measured closed-loop gain | 1.9978 | 2.0318 | 1.9586 | step |
| Gain 2: remainder, not run apart | -0.021% | -0.016% | -0.050% | difference |
| Gain 4: ratio (Rx + Rf) / (1 kOhm + Rin) | 4.0008 | 4.1131 | 3.8794 | gain_network |
| Gain 4: finite loop gain, T0 / (1 + T0) | -0.166% (T0 601) | -0.121% (826) | -0.307% (325) | loops |
| Gain 4: ratio times T0 / (1 + T0) | 3.9941 | 4.1081 | 3.8675 | from the two above |
| Gain 4: measured closed-loop gain | 3.9934 | 4.1077 | 3.8660 | step |
| Gain 4: remainder, not run apart | -0.019% | -0.010% | -0.040% | difference |

The spread over corners is almost all the rppd sheet resistance against the fixed source resistance
(234 to 286 Ohm/sq over the res corners), so a bridge whose own resistance tracks rppd would see far
less. The source is a fifth of the input branch in gain 2 and a third in gain 4, so gain 4 spreads more:
3.879 to 4.113 at the corners and 3.846 to 4.145 at the crossings (a gain_network run at ss_cold_low_rlow
and ff_hot_high_rhigh, signoff sim of 2026-12-25), against 1.963 to 2.034 and 1.953 to 2.043 in gain 2. The remainder was not split
further in any run. The gain change with source CM (0.017% in gain 2, 0.020% in gain 4, both at
slow_cold) comes on top.

Two terms come from outside the amplifier. A change of the source resistance changes the gain by
-dRs / (Rs + Rin + Rx) in gain 2 and -dRs / (Rs + Rin) in gain 4, which is -0.02% and -0.033% per ohm. The mismatch of Rin, Rx and Rf between the two sides is
not measured in a row: the dc bench reads the gain of each sample only as its change over the CM sweep. An
estimate from the kit's rppd matching (15 nm over the root of the area) gives 0.077% sigma for one 2 kOhm
unit (7 x 53.7 um), 0.055% for Rin + Rx and 0.035% for Rf, which makes about 0.04% sigma of the
differential gain in gain 2. In gain 4 Rin is one unit and Rx + Rf six, 0.077% and 0.031%, which also
makes about 0.04%.

## Input-pin current

Current into each input pin at Vid 0, from the dc bench of the run above (extracted amplifier). Positive current
flows from the source into the pin. Gain 4 takes more at both ends, because tap A follows the source CM
more closely than tap B (0.8 against 0.67 of it) and its extra Ie unit adds to the reverse shift.

| Source CM | 0 V | VDD/4 | VDD/2 | 3 VDD/4 | VDD |
|---|---|---|---|---|---|
| tt, gain 2 | -72.6 uA | -17.2 uA | 38.2 uA | 93.8 uA | 149.3 uA |
| slow_cold, gain 2 | -66.0 uA | -19.8 uA | 26.4 uA | 72.6 uA | 118.7 uA |
| fast_hot, gain 2 | -78.2 uA | -14.3 uA | 51.3 uA | 116.9 uA | 182.7 uA |
| tt, gain 4 | -87.0 uA | -24.4 uA | 38.4 uA | 101.2 uA | 164.0 uA |
| slow_cold, gain 4 | -78.2 uA | -25.8 uA | 26.6 uA | 79.0 uA | 131.4 uA |
| fast_hot, gain 4 | -94.9 uA | -22.8 uA | 51.2 uA | 125.3 uA | 199.5 uA |

![Input-pin current](pin_current.png)

## Power-down

With PD high every bias line is off, the output stages' sources are switched off and O1 is pulled to VSS,
so each output settles at the far source's voltage through the string and Rs. The slew boost's sense node
is held at VSS and its PMOS side is stacked off. G4 may sit at either level, since its inverters draw no
static current. The startup bench of the run above read these currents in the last microsecond before PD
is released (extracted amplifier).

| Current with PD high | Gain | tt, cm 0 / 0.5 / 1 | slow_cold, worst | fast_hot, cm 0 / 0.5 / 1 |
|---|---|---|---|---|
| Supply | 2 | 0.010 / 0.006 / 0.004 uA | 0.0005 uA | 0.87 / 0.76 / 0.60 uA |
| Supply | 4 | 0.010 / 0.006 / 0.004 uA | 0.0005 uA | 0.87 / 0.75 / 0.59 uA |
| Either input pin | 2 | 0.003 / 0.009 / 0.012 uA | 0.0002 uA | 0.15 / 0.58 / 0.82 uA |
| Either input pin | 4 | 0.003 / 0.009 / 0.012 uA | 0.0002 uA | 0.15 / 0.58 / 0.82 uA |

## Noise

![Noise spectrum](noise_spectrum.png)

The noise bench of the run above printed, at 100 kHz and tt with the 1 kOhm sources included, 46.6
nV/rtHz with the source CM at VDD, 44.6 at VDD/2 and 39.0 at 0 V in gain 2, and 44.9, 43.0 and 37.3 in
gain 4.
The noise is referred to the source through the signal gain, and the amplifier's own noise reaches it
through the noise gain over the signal gain, 3/2 in gain 2 and 5/4 in gain 4, so it weighs less in
gain 4. The largest shares at source CM VDD in gain 2 are the two sides of the input pair (10.7 nV/rtHz each,
four units merged into one device a side), the eight degeneration resistors of the adapter sinks (10.6
each), the two folding sinks (9.7 each) and the two degeneration resistors of the extra currents Ie (9.0
each). The extracted devices carry extraction's numbers, so the plot names them with their sizes.

## Distortion

![THD record spectrum](thd_spectrum.png)

The THD row is the model's: a 1 ms record of 1.6 Vppd at 10 kHz in gain 2 while the source CM goes from 0 V
to VDD and back, harmonics 2 to 10. The model bench runs the same record in gain 4 and prints it. The model carries the first stage's tanh and the output stage's swing,
which it takes from the closed-loop static transfer of the block run (the incremental gain falls as the
output nears the rails), and the gain and offset against source CM from the same run. Between the loop
runs at cm 0, 0.5 and 1 it interpolates the loop parameters linearly. It does not carry the mismatch
offset or any distortion of the gain network.

The transistors were run for three periods of the same signal with the source CM held at 0, VDD/2 and VDD
(swing bench, THD of the last two periods):

| Corner | Gain 2 | Gain 4 |
|---|---|---|
| tt | -84.7 to -85.9 dBc | -79.5 to -82.4 dBc |
| slow_cold | -79.5 to -81.7 dBc | -73.4 to -76.9 dBc |
| fast_hot | -81.8 to -82.3 dBc | -78.7 to -79.8 dBc |

Gain 4 reads 3 to 6 dB worse, about what its loop gain, lower by 4.4 dB, would give; no run split the
difference further. It is worst at source CM VDD at every corner. The model's swept record reads -85.7,
-81.4 and -82.1 dBc at the same corners in gain 2 and -81.4, -75.9 and -79.8 dBc in gain 4. The model's THD
at a fixed source CM was set beside the transistors' at tt only, source CM VDD, gain 2 (-85.4 against
-84.7 dBc); no row holds that comparison yet.

## Layout and area

Every block is drawn, and the top cell places them with the signal flowing left to right from the gain
network at the input pins through the core and the folded cascode to the two output stages, which sit
mirrored above and below the amplifier's axis with the CMFB between them. Each Cc has its plate contacts
drawn symmetric about its own centre line: an XOR of the drawn output stage's MIM, Metal5, TopVia1 and
TopMetal1 shapes around Cc with their mirror image about that line leaves nothing (KLayout, 2026-12-25), so
the mirrored stage's Cc has the same shapes as the upper one. Only the via stack from the top plate's
island down to the routing is mirrored with the routing. The bias is at the left end. P
and N nets run in two Metal5 channels, above and below the axis, on matching track numbers, and each pair
matches in length to within 3 um. Sizes are those of the drawn cells (signoff's area figures of the run
above); device area is the sum of W x L of every MOS, rppd and MIM device in the schematic.

| Cell | Size | Area | Device area |
|---|---|---|---|
| haarfa_gain, gain network | 200.2 x 78.6 um | 15,734 um2 | 5,260 um2 |
| haarfa_input, adapter and pair | 528.1 x 462.7 um | 244,330 um2 | 30,000 um2 |
| haarfa_fold, folded cascode | 155.6 x 302.9 um | 47,145 um2 | 12,260 um2 |
| haarfa_out, one output stage (two placed) | 104.2 x 124.8 um | 13,003 um2 | 4,066 um2 |
| haarfa_cmfb, output CM loop | 122.7 x 172.3 um | 21,130 um2 | 2,400 um2 |
| haarfa_bias, bias and decoding | 177.5 x 88.3 um | 15,682 um2 | 610 um2 |
| haarfa, the whole amplifier | 1236.2 x 517.7 um | 0.640 mm2 | 58,700 um2 |

The six blocks take 0.370 mm2 between them, and the top cell's box is 0.640 mm2 because every block
stands in one row at the core's height. The aim of less than 0.2 mm2 for the whole amplifier is not met:
the core alone, a sparse first placement in rows, takes 0.244 mm2, 8.1 times its device area. Area binds
nothing, and the core has not been redrawn denser.

![Whole layout](../layout/haarfa.png)

![Core layout](../layout/haarfa_input.png)
