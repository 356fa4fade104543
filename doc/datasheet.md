# HAARFA datasheet

HAARFA is a fully differential amplifier for IHP SG13G2 that drives the SAR ADC of a bridge-sensor chip at a
closed-loop gain of 2 V/V from a 1.2 V supply. The bridge drives it through 1 kOhm a side, and its source
common mode may sit anywhere from 0 V to VDD. An input common-mode adapter sinks a controlled current
through a shift resistor on each side, so that the gates of the one PMOS input pair stay at
VREF = 0.38 V whatever the source common mode, while the differential signal passes unchanged. This is the
adapter of Duque-Carrillo et al., "1-V Rail-to-Rail Operational Amplifiers in Standard CMOS Technology",
Section III. Behind the pair come a folded cascode and two class-A Miller output stages, with an output
common-mode loop that holds the outputs at VDD/2. The gain network is on chip, one string a side from the
source to the opposite output (Rin 2 kOhm, tap A, Rx 2 kOhm, tap B, Rf 10 kOhm), with the shift resistors
at tap B. The source resistance is part of the gain: OUTP - OUTN = Rf / (Rs + Rin + Rx) x (INP - INN source
voltages).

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
| INP, INN | input | Signal inputs, driven through 1 kOhm per side; OUTP - OUTN = 2 (INP - INN) |
| OUTP, OUTN | output | Outputs to the ADC, common mode at VDD/2, 2 pF each |
| IBIAS | input | 10 uA reference current into the chip, sunk by an NMOS diode |
| PD | input | Power-down, active high, CMOS level |

## Electrical characteristics

Every figure below is from one run of `make test` on 2026-12-25 (signoff 1.6c, both configurations SIGNOFF
PASS), unless the text says otherwise. "Extracted core" means the input stage haarfa_input simulated from
its extracted layout (capacitance only) and the other blocks from their schematics with estimated wire loads.
"Model" means the real-number model, whose parameters the model bench takes from block runs of that same
circuit at the same corner. Typical is tt with the source CM at VDD/2 where the row sweeps the CM, worst is
over tt, slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 105 C) and the source CMs 0, VDD/2 and VDD
that the row names. Mismatch rows are 30 fixed-seed samples at tt.

| Parameter | Limit | Typical | Worst | Worst at | Source | Bench |
|---|---|---|---|---|---|---|
| Closed-loop gain at tt | 1.99 to 2.01 V/V | 1.9979 | 1.9978 | tt, cm 1 | extracted core | step |
| Closed-loop gain, every corner | 1.9 to 2.1 V/V | 1.9979 | 1.9586 | fast_hot, cm 1 | extracted core | step |
| 0.1% settling, 0.8 Vppd output step | at most 250 ns | 177.8 ns | 185.8 ns | fast_hot, cm 1 | extracted core | step |
| Offset sigma, source CM 0 V | at most 2 mV | 0.93 mV | 0.93 mV | tt, 30 samples | extracted core | dc |
| Offset sigma, source CM VDD/2 | at most 2 mV | 1.00 mV | 1.00 mV | tt, 30 samples | extracted core | dc |
| Offset sigma, source CM VDD | at most 3.5 mV | 1.20 mV | 1.20 mV | tt, 30 samples | extracted core | dc |
| Offset sigma at VDD/2 (stretch) | at most 1 mV | 0.997 mV | 0.997 mV | tt, 30 samples | extracted core | dc |
| DC CMRR, source CM 0 V to VDD, each sample | at least 48 dB | 64.9 dB (median) | 55.7 dB | tt, sample 30 | extracted core | dc |
| Gain change over source CM 0 V to VDD | at most 0.3% | 0.005% | 0.009% | fast_hot | extracted core | dc |
| Phase margin, differential loop | at least 50 deg | 62.4 deg | 58.7 deg | fast_hot, cm 0 | extracted core | loops |
| Phase margin, adapter loop | at least 50 deg | 61.2 deg | 56.0 deg | slow_cold, cm 1 | extracted core | loops |
| Phase margin, output CM loop | at least 50 deg, own bound 55 | 62.2 deg | 62.1 deg | tt, cm 0 | extracted core | loops |
| Start-up after power-down | working | working | working | every corner and CM | extracted core | startup |
| Input noise at 100 kHz, source CM VDD | at most 60 nV/rtHz | 45.7 nV/rtHz | 45.7 nV/rtHz | tt only | extracted core | noise |
| Supply current, 1.2 V, 27 C | at most 2 mA | 0.99 mA | 0.99 mA | tt only | extracted core | supply |
| Model against transistors, 0.1% settling | at most 15% | 3.8% | 7.2% | slow_cold | model and extracted core | model |
| THD, 1.6 Vppd at 10 kHz, CM swept (stretch) | at most -70 dBc | -85.7 dBc | -81.6 dBc | slow_cold | model | model |
| Supply current with PD high | at most 1 uA | 0.006 uA | 0.90 uA | fast_hot, cm 0 | extracted core | startup |
| Current into either input pin, PD high | at most 1 uA | 0.008 uA | 0.85 uA | fast_hot, cm 1 | extracted core | startup |
| Output CM against VDD/2, over the CM sweep | at most 10 mV | 3.8 mV | 5.2 mV | slow_cold | extracted core | dc |
| Sink VDS - VDSAT, source CM 0 V | at least 30 mV | 244 mV | 208 mV | fast_hot | extracted core | dc |
| Sink VDS - VDSAT, source CM VDD | at least 30 mV | 78 mV | 37 mV | fast_hot | extracted core | dc |
| Least sink current, source CM 0 V | at least 20 uA | 37.6 uA | 25.6 uA | slow_cold | extracted core | dc |
| Recovery after a source-CM step of VDD, worse edge | at most 1000 ns | 335 ns | 394 ns | fast_hot | extracted core | cm_step |
| THD, 1.6 Vppd at 10 kHz, source CM held fixed | at most -70 dBc | -85.2 dBc | -80.3 dBc | slow_cold, cm 1 | extracted core | swing |
| Input stage alone, offset sigma at the source | at most 1.41 mV | 0.79 mV | 0.79 mV | tt, cm 0.5, 30 samples | extracted core alone | core |

The rows from the power-down supply current onwards, but the last, are the project's own rows, as is the
55-degree bound of the output CM loop. The last row is the drawn core's own configuration
(signoff/haarfa_input.toml), with the same run's DRC (no error) and LVS (match). The stretch offset row is
met by 0.3%, inside the statistical uncertainty of a sigma from 30 samples (about 13%).

At the six corner crossings (doc/crossings.md, `make crossings`) the full-swing THD misses -70 dBc at 105 C
and 1.08 V: -64.1 dBc at ff and -64.2 at fs, both at source CM VDD. There the outputs come within 0.14 V of
each rail and the first-stage output swings across most of the room between its two cascodes. This case is
open in signoff/pending with its attempts.

The model bench printed these settling times (0.1% of the 0.8 Vppd step, the worse of the two edges):

| Corner | cm 0 transistors / model | cm 0.5 transistors / model | cm 1 transistors / model | Worst error |
|---|---|---|---|---|
| tt | 174.4 / 167.8 ns | 177.8 / 172.3 ns | 180.8 / 175.8 ns | 3.8% |
| slow_cold | 174.3 / 161.7 ns | 175.6 / 165.3 ns | 178.0 / 168.2 ns | 7.2% |
| fast_hot | 175.4 / 174.0 ns | 180.7 / 179.5 ns | 185.8 / 185.6 ns | 0.8% |

![Step response](step_response.png)

A source-CM step from 0 to VDD and back, 10 ns edges at Vid = 0.1 V, recovered to 0.2 mV of Vod within the
times below (cm_step bench of the same run). `make review` ran the same bench with steps of a tenth, a
quarter and half of VDD (2026-12-25, extracted core): 121 to 148 ns, 149 to 253 ns and 197 to 287 ns over
the three corners.

| Corner | Rising edge | Falling edge | Peak Vod error | Output CM excursion |
|---|---|---|---|---|
| tt | 329 ns | 335 ns | 3.8 mV | 38 mV |
| slow_cold | 285 ns | 293 ns | 4.3 mV | 51 mV |
| fast_hot | 394 ns | 393 ns | 3.8 mV | 32 mV |

![Source-CM step](cm_step.png)

## Model parameters

The model bench fits the differential loop gain from 1 kHz to three times its crossover with
T0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)), and reads the first stage's current against the pair's differential
input. These are its parameters at source CM VDD/2 in the make test run (a negative zero lies in the right
half-plane). The slew rate is the first stage's limiting current over the equivalent Miller capacitance
that the fit implies.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| DC loop gain T0 | 1025 (60.2 dB) | 1475 (63.4 dB) | 525 (54.4 dB) |
| First pole p1 | 8.3 kHz | 6.2 kHz | 14.8 kHz |
| Second pole p2 | 13.4 MHz | 14.1 MHz | 12.9 MHz |
| Zero z | 215 MHz | 90 MHz | -240 MHz |
| Pair transconductance | 0.908 mS | 1.069 mS | 0.761 mS |
| First-stage limiting current | 86.5 uA | 83.4 uA | 87.2 uA |
| Equivalent Miller capacitance | 5.7 pF | 6.2 pF | 5.2 pF |
| Differential slew rate | 15.2 V/us | 13.4 V/us | 16.8 V/us |
| Adapter loop crossover | 3.2 MHz | 3.8 MHz | 2.5 MHz |
| Output CM loop crossover | 1.3 MHz | 1.1 MHz | 1.2 MHz |
| Source CM over which the adapter holds | -0.125 to 1.25 VDD | -0.125 to 1.25 VDD | 0.05 to 1.25 VDD |

The adapter holds where it still takes up more than half of a CM change at the summing nodes. The block
run sweeps the source CM from -0.25 to 1.25 of VDD, so 1.25 is the end of the sweep, not a limit found. At
fast_hot the lower end now lies just above 0 V: there the sinks carry about 50 uA with CTL near 0.076 V,
the error amplifier's output mirror is in triode and the adapter's DC loop gain is 14 dB, which is the
region that signoff/pending keeps open for the gain-4 work. The gate CM is still within 8 mV of VREF at
source CM 0 there (startup bench).

![Loop gains](loop_gains.png)

## Error budget

### Offset

The offset rows are the sigma of 30 mismatch samples of the whole amplifier. The drawn core's own row
simulates the input stage alone (adapter and pair) with the same seeds, and the design review's sinks-only
run (`make review`, schematic, 2026-12-25) keeps mismatch on the adapter sinks and their resistors only. The
rest is what the whole amplifier adds beyond the input stage (folding stage, output stages, CM loop,
gain-network resistors), taken as the root of the difference of the squares.

| Contribution, sigma at tt | cm 0 | cm 0.5 | cm 1 | Run |
|---|---|---|---|---|
| Adapter sinks and their resistors only | 0.33 mV | 0.51 mV | 0.61 mV | make review (schematic) |
| Input stage alone, sinks included | 0.72 mV | 0.79 mV | not run | core row, make test run |
| Rest of the amplifier | 0.58 mV | 0.61 mV | not known | difference of the two rows |
| Whole amplifier | 0.93 mV | 1.00 mV | 1.20 mV | dc, make test run |

Each of these sigmas comes from 30 samples, so it carries about 13% of statistical uncertainty, and a change
of the netlist deals the fixed seeds to the devices afresh. The input stage alone read 0.51 and 0.74 mV
before this revision and 0.64 and 0.79 mV with two sizes of the tail steering, whose own mismatch adds
about 10 uV.

A further term is systematic and lies outside the amplifier: the input-pin current flows through each side's
source resistance, so an imbalance dRs between the two sides adds dRs x Iin to the input offset. At tt
this is 0.07 mV per ohm at source CM 0 V and 0.15 mV per ohm at VDD, and at fast_hot up to 0.18 mV per ohm
(pin currents from the dc bench of the make test run). A bridge whose two output resistances differ by
5 ohm thus adds up to about 0.9 mV at a source CM of VDD. The benches drive both sides through exactly
1 kOhm, so no row includes it.

![Offset against source CM](offset_samples.png)

### CMRR

With no mismatch the offset does not move over the source CM: the dc bench at tt without samples (make test
run, extracted core) printed 178.5 dB, which is the limit of the simulation's precision. The CMRR row is
therefore set by mismatch. Its worst sample, 55.7 dB, moves the offset by 2.0 mV over the 1.2 V sweep.
The sinks-only run gives 0.39 mV sigma of that change, so most of the CM dependence comes from the sinks
and the shift resistors, whose currents rise with the source CM.

The source imbalance adds dRs x dIin, where dIin is the change of the pin current over the sweep: 224 uA at
tt and 262 uA at fast_hot. One ohm of imbalance alone limits the CMRR to 20 log10(1.2 V / 0.22 mV) = 75 dB
at tt, and 10 ohm to 55 dB.

### Gain error

The gain is set by the resistor ratio Rf / (Rs + Rin + Rx), with Rs the bridge's 1 kOhm, which does not
follow the kit's rppd corners. The review run `gain_network` (`make review`, schematic of the gain network
alone, 2026-12-25) printed Rin + Rx and Rf, and the model bench's fit gives the loop gain T0 at cm 0.5.

| Term at cm 0.5 | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| Rin + Rx, Rf | 4002, 10006 Ohm | 4360, 10899 Ohm | 3659, 9147 Ohm | gain_network |
| Ratio Rf / (1 kOhm + Rin + Rx) | 2.0002 | 2.0336 | 1.9634 | gain_network |
| Finite loop gain, T0 / (1 + T0) | -0.098% | -0.068% | -0.190% | model bench fit |
| Ratio times T0 / (1 + T0) | 1.9983 | 2.0322 | 1.9597 | from the two above |
| Measured closed-loop gain | 1.9979 | 2.0319 | 1.9587 | step, make test run |
| Remainder, not run apart | -0.020% | -0.015% | -0.049% | difference |

The spread over corners is almost all the rppd sheet resistance against the fixed source resistance
(234 to 286 Ohm/sq over the res corners), so a bridge whose own resistance tracks rppd would see far
less. With the string the source is a fifth of the input branch, against two fifths before, so the spread
is 1.963 to 2.034 against 1.926 to 2.066. The remainder was not split further in any run. The gain change
with source CM (0.009% at fast_hot) comes on top.

Two terms come from outside the amplifier. A change of the source resistance changes the gain by
-dRs / (Rs + Rin + Rx), which is -0.02% per ohm. The mismatch of Rin, Rx and Rf between the two sides is
not measured in a row: the dc bench reads the gain of each sample only as its change over the CM sweep. An
estimate from the kit's rppd matching (15 nm over the root of the area) gives 0.077% sigma for one 2 kOhm
unit (7 x 53.7 um), 0.055% for Rin + Rx and 0.035% for Rf, which makes about 0.04% sigma of the
differential gain.

## Input-pin current

Current into each input pin at Vid 0, from the dc bench of the make test run (extracted core). Positive current
flows from the source into the pin.

| Source CM | 0 V | VDD/4 | VDD/2 | 3 VDD/4 | VDD |
|---|---|---|---|---|---|
| tt | -73.0 uA | -17.2 uA | 38.7 uA | 94.6 uA | 150.6 uA |
| slow_cold | -66.8 uA | -20.0 uA | 27.0 uA | 74.0 uA | 121.0 uA |
| fast_hot | -78.5 uA | -14.3 uA | 51.6 uA | 117.7 uA | 183.9 uA |

![Input-pin current](pin_current.png)

## Power-down

With PD high every bias line is off, the output stages' sources are switched off and O1 is pulled to VSS,
so each output settles at the far source's voltage through Rf, Rx, Rin and Rs. The slew boost's sense node
is held at VSS and its PMOS side is stacked off. The startup bench of the make test run read these currents
in the last microsecond before PD is released (extracted core).

| Current with PD high | tt, cm 0 / 0.5 / 1 | slow_cold, worst | fast_hot, cm 0 / 0.5 / 1 |
|---|---|---|---|
| Supply | 0.008 / 0.006 / 0.005 uA | 0.0004 uA | 0.90 / 0.81 / 0.61 uA |
| Either input pin | 0.002 / 0.008 / 0.013 uA | 0.0001 uA | 0.14 / 0.58 / 0.85 uA |

## Noise

![Noise spectrum](noise_spectrum.png)

The noise bench of the make test run printed 45.7 nV/rtHz at 100 kHz with the source CM at VDD, 44.0 at VDD/2
and 38.5 at 0 V (tt, extracted core, the 1 kOhm sources included). The largest shares are the eight
degeneration resistors of the adapter sinks (10.5 nV/rtHz each), the two folding sinks (9.1 each) and
the two degeneration resistors of the extra currents Ie (8.9 each). The string adds resistor noise at the source side and the
0.33 kOhm shift resistors take about as much away, so the total is within 0.3 nV/rtHz of the 45.4 of the
former network. The extracted core's devices carry extraction's numbers, so the plot names them with their
sizes.

## Distortion

![THD record spectrum](thd_spectrum.png)

The THD row is the model's: a 1 ms record of 1.6 Vppd at 10 kHz while the source CM goes from 0 V to VDD
and back, harmonics 2 to 10. The model carries the first stage's tanh and the output stage's swing, which
it takes from the closed-loop static transfer of the block run (the incremental gain falls as the output
nears the rails), and the gain and offset against source CM from the same run. Between the loop runs at
cm 0, 0.5 and 1 it interpolates the loop parameters linearly. It does not carry the mismatch offset or
any distortion of the gain network.

The transistors were run for three periods of the same signal with the source CM held at 0, VDD/2 and VDD
(swing bench, THD of the last two periods). They read -84.8 to -85.7 dBc at tt, -80.3 to -81.2 at
slow_cold and -81.8 to -82.1 at fast_hot, so the case of source CM 0 at fast_hot, which read -53.8 dBc
with the former network, is now the best of the three at that corner. The model's swept record reads
-85.7, -81.6 and -82.1 dBc at the same corners. The model's THD at a fixed source CM is not compared with
the transistors yet.

## Area

The drawn core (haarfa_input) is 525.1 x 412.6 um, 0.217 mm2 (make test run), a first placement in rows that
leaves much of it empty: its devices take 26,700 um2, so the layout is 8.1 times its device area. The other
blocks, not drawn yet, take 26,300 um2 of device area by their schematics (sum of W x L of every MOS, rppd
and MIM device; the two output stages 8,570 um2, the folding stage 9,490, the gain network 5,260, the CM
loop 2,400, the bias 610). At the core's ratio the whole amplifier would be about 0.43 mm2, and at a ratio
of 3 about 0.16 mm2. Area is reported here and binds nothing.

![Core layout](../layout/haarfa_input.png)
