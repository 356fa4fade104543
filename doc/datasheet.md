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
PASS), which `.ci/run` in a fresh clone repeated with the same tables, unless the text says otherwise. "Extracted core" means the input stage haarfa_input simulated from its
extracted layout (capacitance only) and the other blocks from their schematics with estimated wire loads.
"Model" means the real-number model, whose parameters the model bench takes from block runs of that same
circuit at the same corner. Typical is tt with the source CM at VDD/2 where the row sweeps the CM, worst is
over tt, slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 105 C) and the source CMs 0, VDD/2 and VDD
that the row names. Mismatch rows are 30 fixed-seed samples at tt.

| Parameter | Limit | Typical | Worst | Worst at | Source | Bench |
|---|---|---|---|---|---|---|
| Closed-loop gain at tt | 1.99 to 2.01 V/V | 1.9948 | 1.9943 | tt, cm 0 | extracted core | step |
| Closed-loop gain, every corner | 1.9 to 2.1 V/V | 1.9948 | 1.9158 | fast_hot, cm 0 | extracted core | step |
| 0.1% settling, 0.8 Vppd output step | at most 250 ns | 180.9 ns | 225.2 ns | fast_hot, cm 0 | extracted core | step |
| Offset sigma, source CM 0 V | at most 2 mV | 0.78 mV | 0.78 mV | tt, 30 samples | extracted core | dc |
| Offset sigma, source CM VDD/2 | at most 2 mV | 0.97 mV | 0.97 mV | tt, 30 samples | extracted core | dc |
| Offset sigma, source CM VDD | at most 3.5 mV | 1.29 mV | 1.29 mV | tt, 30 samples | extracted core | dc |
| Offset sigma at VDD/2 (stretch) | at most 1 mV | 0.97 mV | 0.97 mV | tt, 30 samples | extracted core | dc |
| DC CMRR, source CM 0 V to VDD, each sample | at least 48 dB | 65.5 dB (median) | 53.2 dB | tt, sample 28 | extracted core | dc |
| Gain change over source CM 0 V to VDD | at most 0.3% | 0.041% | 0.217% | fast_hot | extracted core | dc |
| Phase margin, differential loop | at least 50 deg | 58.0 deg | 53.7 deg | fast_hot, cm 0 | extracted core | loops |
| Phase margin, adapter loop | at least 50 deg | 61.5 deg | 56.5 deg | slow_cold, cm 1 | extracted core | loops |
| Phase margin, output CM loop | at least 50 deg | 61.9 deg | 61.4 deg | tt, cm 0 | extracted core | loops |
| Start-up after power-down | working | working | working | every corner and CM | extracted core | startup |
| Input noise at 100 kHz, source CM VDD | at most 60 nV/rtHz | 45.4 nV/rtHz | 45.4 nV/rtHz | tt only | extracted core | noise |
| Supply current, 1.2 V, 27 C | at most 2 mA | 0.98 mA | 0.98 mA | tt only | extracted core | supply |
| Model against transistors, 0.1% settling | at most 15% | 1.4% | 2.2% | slow_cold | model and extracted core | model |
| THD, 1.6 Vppd at 10 kHz, CM swept (stretch) | at most -70 dBc | -81.2 dBc | -72.0 dBc | fast_hot | model | model |
| Supply current with PD high | at most 1 uA | 0.006 uA | 0.89 uA | fast_hot, cm 0 | extracted core | startup |
| Current into either input pin, PD high | at most 1 uA | 0.008 uA | 0.86 uA | fast_hot, cm 1 | extracted core | startup |
| Output CM against VDD/2, over the CM sweep | at most 10 mV | 3.9 mV | 5.2 mV | slow_cold | extracted core | dc |
| Sink VDS - VDSAT, source CM 0 V | at least 30 mV | 245 mV | 208 mV | fast_hot | extracted core | dc |
| Sink VDS - VDSAT, source CM VDD | at least 30 mV | 79 mV | 39 mV | fast_hot | extracted core | dc |
| Least sink current, source CM 0 V | at least 20 uA | 37.5 uA | 25.0 uA | slow_cold | extracted core | dc |
| Input stage alone, offset sigma at the source | at most 1.41 mV | 0.74 mV | 0.74 mV | tt, cm 0.5, 30 samples | extracted core alone | core |

The six rows from the power-down supply current to the least sink current are the project's own rows. The last row is the drawn core's own
configuration (signoff/haarfa_input.toml), with the same run's DRC (no error) and LVS (match). The thd
figure is the model's alone: no transistor run of that record exists.

The model bench printed these settling times (0.1% of the 0.8 Vppd step, the worse of the two edges):

| Corner | cm 0 transistors / model | cm 0.5 transistors / model | cm 1 transistors / model | Worst error |
|---|---|---|---|---|
| tt | 218.2 / 215.1 ns | 180.9 / 180.3 ns | 181.6 / 181.0 ns | 1.44% |
| slow_cold | 184.2 / 180.1 ns | 184.6 / 182.4 ns | 185.4 / 183.8 ns | 2.23% |
| fast_hot | 225.2 / 226.7 ns | 180.7 / 181.5 ns | 182.0 / 183.1 ns | 0.67% |

![Step response](step_response.png)

## Model parameters

The model bench fits the differential loop gain from 1 kHz to three times its crossover with
T0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)), and reads the first stage's current against the pair's differential
input. These are its parameters at source CM VDD/2 in the make test run (a negative zero lies in the right
half-plane). The slew rate is the first stage's limiting current over the equivalent Miller capacitance
that the fit implies.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| DC loop gain T0 | 729 (57.3 dB) | 1067 (60.6 dB) | 369 (51.4 dB) |
| First pole p1 | 11.5 kHz | 8.4 kHz | 21.0 kHz |
| Second pole p2 | 12.2 MHz | 12.1 MHz | 12.3 MHz |
| Zero z | -298 MHz | 239 MHz | -83 MHz |
| Pair transconductance | 0.895 mS | 1.048 mS | 0.756 mS |
| First-stage limiting current | 85.8 uA | 81.6 uA | 87.0 uA |
| Equivalent Miller capacitance | 5.7 pF | 6.2 pF | 5.2 pF |
| Differential slew rate | 15.1 V/us | 13.1 V/us | 16.8 V/us |
| Adapter loop crossover | 3.2 MHz | 3.9 MHz | 2.5 MHz |
| Output CM loop crossover | 1.2 MHz | 1.1 MHz | 1.2 MHz |
| Source CM over which the adapter holds | -0.15 to 1.25 VDD | -0.125 to 1.25 VDD | -0.075 to 1.25 VDD |

The adapter holds where it still takes up more than half of a CM change at the summing nodes. The block
run sweeps the source CM from -0.25 to 1.25 of VDD, so 1.25 is the end of the sweep, not a limit found.

![Loop gains](loop_gains.png)

## Error budget

### Offset

The offset rows are the sigma of 30 mismatch samples of the whole amplifier. The drawn core's own row
simulates the input stage alone (adapter and pair) with the same seeds, and the design review's sinks-only
run (`make review`, schematic) keeps mismatch on the adapter sinks and their resistors only. The rest is
what the whole amplifier adds beyond the input stage (folding stage, output stages, CM loop, gain-network
resistors), taken as the root of the difference of the squares.

| Contribution, sigma at tt | cm 0 | cm 0.5 | cm 1 | Run |
|---|---|---|---|---|
| Adapter sinks and their resistors only | 0.33 mV | 0.51 mV | 0.61 mV | make review (schematic) |
| Input stage alone, sinks included | 0.51 mV | 0.74 mV | not run | core row, make test run |
| Rest of the amplifier | 0.59 mV | 0.64 mV | not known | difference of the two rows |
| Whole amplifier | 0.78 mV | 0.97 mV | 1.29 mV | dc, make test run |

A further term is systematic and lies outside the amplifier: the input-pin current flows through each side's
source resistance, so an imbalance dRs between the two sides adds dRs x Iin to the input offset. At tt this
is 0.11 mV per ohm at source CM 0 V and 0.19 mV per ohm at VDD, and at fast_hot up to 0.23 mV per ohm
(pin currents from the dc bench of the make test run). A bridge whose two output resistances differ by 5 ohm
thus adds up to about 1 mV at a source CM of VDD. The benches drive both sides through exactly 1 kOhm, so
no row includes it.

![Offset against source CM](offset_samples.png)

### CMRR

With no mismatch the offset does not move over the source CM: the dc bench at tt without samples
(`signoff sim` of 2026-12-25, extracted core) printed 173.7 dB, which is the limit of the simulation's
precision. The CMRR row is therefore set by mismatch. Its worst sample, 53.2 dB, moves the offset by
2.6 mV over the 1.2 V sweep. The sinks-only run gives 0.39 mV sigma of that change, so most of the CM
dependence comes from the sinks and the shift resistors, whose currents rise with the source CM.

The source imbalance adds dRs x dIin, where dIin is the change of the pin current over the sweep: 304 uA at
tt and 355 uA at fast_hot. One ohm of imbalance alone limits the CMRR to 20 log10(1.2 V / 0.30 mV) = 72 dB
at tt, and 10 ohm to 52 dB.

### Gain error

The gain is set by the resistor ratio Rf / (Rs + Rin), with Rs the bridge's 1 kOhm, which does not follow
the kit's rppd corners. The review run `gain_network` (`make review`, schematic of the gain network alone)
printed Rin and Rf, and the model bench's fit gives the loop gain T0 at cm 0.5.

| Term at cm 0.5 | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| Rin, Rf | 1500.6, 4997.2 Ohm | 1634.6, 5443.9 Ohm | 1371.8, 4568.2 Ohm | gain_network |
| Ratio Rf / (1 kOhm + Rin) | 1.9984 | 2.0663 | 1.9260 | gain_network |
| Finite loop gain, T0 / (1 + T0) | -0.137% | -0.094% | -0.270% | model bench fit |
| Ratio times T0 / (1 + T0) | 1.9957 | 2.0644 | 1.9208 | from the two above |
| Measured closed-loop gain | 1.9948 | 2.0638 | 1.9189 | step, make test run |
| Remainder, not run apart | -0.044% | -0.026% | -0.10% | difference |

The spread over corners is almost all the rppd sheet resistance against the fixed source resistance
(234 to 286 Ohm/sq over the res corners), so a bridge whose own resistance tracks rppd would see far
less. The remainder was not split further in any run. The gain change with source CM (0.22% at fast_hot)
comes on top.

Two terms come from outside the amplifier. A change of the source resistance changes the gain by
-dRs / (Rs + Rin), which is -0.04% per ohm. The mismatch of Rin and Rf between the two sides is not
measured in a row: the dc bench reads the gain of each sample only as its change over the CM sweep. An
estimate from the kit's rppd matching (15 nm over the root of the area) gives 0.09% sigma for Rin
(7 x 40.2 um) and 0.05% for Rf (7 x 134.5 um), which makes about 0.05% sigma of the differential gain.

## Input-pin current

Current into each input pin at Vid 0, from the dc bench of the make test run (extracted core). Positive current
flows from the source into the pin.

| Source CM | 0 V | VDD/4 | VDD/2 | 3 VDD/4 | VDD |
|---|---|---|---|---|---|
| tt | -112.9 uA | -37.1 uA | 38.8 uA | 114.8 uA | 190.8 uA |
| slow_cold | -100.7 uA | -36.7 uA | 27.4 uA | 91.5 uA | 155.7 uA |
| fast_hot | -125.3 uA | -38.0 uA | 51.1 uA | 140.3 uA | 229.6 uA |

![Input-pin current](pin_current.png)

## Power-down

With PD high every bias line is off, the output stages' sources are switched off and O1 is pulled to VSS,
so each output settles at the far source's voltage through Rf, Rin and Rs. The startup deck at tt, run
once on 2026-12-25 with two extra measures of the outputs, read 0.01 mV at source CM 0 V and 1.19992 V at
VDD. The startup bench of the make test run read these currents in the last microsecond before PD is released
(extracted core).

| Current with PD high | tt, cm 0 / 0.5 / 1 | slow_cold, worst | fast_hot, cm 0 / 0.5 / 1 |
|---|---|---|---|
| Supply | 0.008 / 0.006 / 0.004 uA | 0.0004 uA | 0.89 / 0.79 / 0.52 uA |
| Either input pin | 0.002 / 0.008 / 0.013 uA | 0.0001 uA | 0.14 / 0.59 / 0.86 uA |

## Noise

![Noise spectrum](noise_spectrum.png)

The noise bench of the make test run printed 45.4 nV/rtHz at 100 kHz with the source CM at VDD, 43.7 at VDD/2
and 38.3 at 0 V (tt, extracted core, the 1 kOhm sources included). The largest shares are the eight
degeneration resistors of the adapter sinks (10.5 nV/rtHz each), the two degeneration resistors of the
extra currents Ie (8.9 each) and the folding sinks (8.8 each). The extracted core's devices carry
extraction's numbers, so the plot names them with their sizes.

## Distortion

![THD record spectrum](thd_spectrum.png)

The THD is the model's: a 1 ms record of 1.6 Vppd at 10 kHz while the source CM goes from 0 V to VDD and
back, harmonics 2 to 10. The model carries the first stage's tanh and the output stage's swing, which it
takes from the closed-loop static transfer of the block run (the incremental gain falls as the output
nears the rails), and the gain and offset against source CM from the same run. Between the loop runs at
cm 0, 0.5 and 1 it interpolates the loop parameters linearly. It does not carry the mismatch offset or
any distortion of the gain network.

## Area

The drawn core (haarfa_input) is 520.1 x 388.4 um, 0.202 mm2, a first placement in rows that leaves much
of it empty: its devices take 26,700 um2, so the layout is 7.6 times its device area. The other blocks,
not drawn yet, take 23,500 um2 of device area by their schematics (sum of W x L of every MOS, rppd and
MIM device; the two output stages 8,550 um2, the folding stage 9,490, the gain network 2,450, the CM loop
2,400, the bias 610). At the core's ratio the whole amplifier would be about 0.38 mm2, and at a ratio of
3 about 0.15 mm2. Area is reported here and binds nothing.

![Core layout](../layout/haarfa_input.png)
