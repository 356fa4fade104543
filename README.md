# HAARFA

HAARFA is a fully differential amplifier for IHP SG13G2 that drives the on-chip SAR ADC of a bridge-sensor
interface from a 1.2 V supply, at a closed-loop gain of 2 V/V with the pin G4 low and 4 V/V with G4 high.
Its input common-mode range is rail to rail with a single PMOS input pair: an input common-mode adapter
sinks a controlled current through a matched rppd shift resistor on each side, which holds the pair gates
at a fixed VREF of 0.38 V while the source common mode moves from 0 V to VDD, and leaves the differential
signal unchanged. The technique is that of Duque-Carrillo et al., "1-V Rail-to-Rail Operational Amplifiers
in Standard CMOS Technology", Section III. As in that paper's conceptual adapter, the signal sources carry
the shift current: in gain 2 each input pin takes -73 uA at source CM 0 and 151 uA at source CM VDD at tt,
equal on both sides (dc bench of the run below, extracted amplifier).

```
          Rs 1k        Rin 2k       Rx 2k        Rf 10k
 INP ──/\/\── pin ──/\/\── A ──/\/\── B ──────/\/\────── OUTN
                           │          │
                       Rsh4 2k    Rsh2 0.33k
                           │          │
                          S4         S2          NMOS tap switches at VREF, gates SEL4 and SEL2 from G4
                           └─── GP ───┘
                                 │    sinks, Ie and tail steering into D1P and D1N
                                 ├─ PMOS pair ──▶ folded cascode ──▶ Miller ×2 ──▶ OUTP, OUTN
 INN ── the same string ─────── GN                  ▲ CMC, CMS         │   (2 pF each)
                                                    └──── CMFB ◀───────┘
 error amplifier: (GP + GN)/2 against VREF, output ERR = CTL, drives the sinks, slew boost into CTL
 bias: IBIAS 10 uA, PD, and G4 decoded into SEL2 and SEL4
```

## Results

The figures below come from `signoff run` (signoff 1.6c) of every configuration in signoff/ in a fresh
clone of commit 79c246d on 2026-12-27, the runs that `.ci/run` makes through `make test`.
signoff/haarfa.toml met all 50 of its rows and caught its three planted faults. Every row simulates each of
the six blocks from its extracted layout (capacitance only, the fingers of each device merged by
layout/merge.py), joined by wires estimated from the top layout. The drawn top cell extracted flat, its
fingers merged, settles later than the settling row gives, most in gain 2 at fast_hot with the source CM at
0 V, and within 250 ns, so an ADC's acquisition time is set from the 250 ns limit. The corners are tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, rppd and MIM high) and fast_hot (ff, 1.32 V, 105 C, rppd and
MIM low), and cm is the source common mode as a fraction of VDD. Offset and CMRR are 30 fixed-seed
mismatch samples at tt.

| Parameter | Limit | Gain 2, worst | Gain 4, worst |
|---|---|---|---|
| Closed-loop gain at tt, 1 kOhm sources included | 1.99 to 2.01, 3.98 to 4.02 V/V | 1.9977 | 3.9934 |
| Closed-loop gain at every corner | 1.9 to 2.1, 3.8 to 4.2 V/V | 1.9585 to 2.0320 | 3.8656 to 4.1081 |
| 0.1% settling of a 0.8 Vppd output step | at most 250 ns | 184.2 ns | 234.8 ns |
| Offset sigma at source CM 0, VDD/2, VDD | at most 2, 2, 3.5 mV | 0.76, 0.71, 0.74 mV | 0.73, 0.66, 0.74 mV |
| DC CMRR over source CM 0 to VDD, worst sample | at least 48 dB | 56.5 dB | 53.9 dB |
| Gain change over source CM 0 to VDD | at most 0.3% | 0.017% | 0.019% |
| Phase margin, differential loop | at least 50 deg | 57.4 deg | 64.0 deg |
| Phase margin, adapter loop | at least 50 deg | 63.3 deg | 59.4 deg |
| Phase margin, output CM loop | at least 50 deg (own bound 55) | 64.3 deg | 64.4 deg |
| Start-up after power-down | working | working | working |
| Input noise at 100 kHz, source CM VDD, tt | at most 60 nV/rtHz | 46.6 nV/rtHz | 44.9 nV/rtHz |
| Supply current at tt | at most 2 mA | 0.98 mA | 1.00 mA |
| Supply current with PD high | at most 1 uA | 0.87 uA | 0.87 uA |
| Current into either input pin with PD high | at most 1 uA | 0.82 uA | 0.82 uA |
| Output CM against VDD/2 over the source-CM sweep | at most 10 mV | 3.5 mV | 3.4 mV |
| Sink VDS - VDSAT at source CM 0 and VDD | at least 30 mV | 207, 38.8 mV | 207, 40.3 mV |
| Least sink current at source CM 0 | at least 20 uA | 27.0 uA | 28.5 uA |
| Recovery after a source-CM step of VDD | at most 1000 ns | 411 ns | 458 ns |
| THD, 1.6 Vppd at 10 kHz, source CM held, transistors | at most -70 dBc | -79.5 dBc | -73.4 dBc |
| Settling after a G4 edge into this gain, Vid 0.1 V | at most 1000 ns | 199.3 ns | 233.7 ns |
| Model against transistors, 0.1% settling | at most 15% | 5.3% | 2.4% |
| THD, source CM swept rail to rail, model (stretch for gain 2) | at most -70 dBc | -81.4 dBc | -75.9 dBc (printed, no row) |
| Model speed on the full-swing record, CPU time against the transistors' (stretch) | at least 1000 times | 8962 times at tt | |

The rows from the power-down currents on, the 55-degree bound of the CM loop, every gain-4 row and the
model's speed are the project's own. The full table that signoff printed:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop differential gain at typical, 1 kOhm sources included | at least 1.99, at most 2.01 | 1.9977 | V/V | tt cm=1 | 1.9977 | 1.9979 | met |
| Closed-loop differential gain at every corner, 1 kOhm sources included | at least 1.9, at most 2.1 | 1.9585 | V/V | fast_hot cm=1 | 1.9585 | 2.032 | met |
| 0.1% settling of a 0.8 Vppd output step | at most 250 | 184.17 | ns | fast_hot cm=1 | 143.9 | 184.17 | met |
| Input offset sigma, source common mode 0 V | at most 2 | 0.76249 | mV | tt, sigma of 30 samples | 0.76249 | 0.76249 | met |
| Input offset sigma, source common mode VDD/2 | at most 2 | 0.7113 | mV | tt, sigma of 30 samples | 0.7113 | 0.7113 | met |
| Input offset sigma, source common mode VDD | at most 3.5 | 0.73706 | mV | tt, sigma of 30 samples | 0.73706 | 0.73706 | met |
| Input offset sigma at VDD/2, stretch | at most 1 | 0.7113 | mV | tt, sigma of 30 samples | 0.7113 | 0.7113 | met (stretch) |
| DC CMRR, source common mode 0 V to VDD, each of 30 samples | at least 48 | 56.546 | dB | tt sample 11 | 56.546 | 92.076 | met |
| Closed-loop gain change, peak to peak, source common mode 0 V to VDD | at most 0.3 | 0.016521 | % | slow_cold | 0.0089388 | 0.016521 | met |
| Phase margin of the differential loop | at least 50 | 57.425 | deg | fast_hot cm=0 | 57.425 | 67.202 | met |
| Phase margin of the input common-mode adapter loop, 1 kOhm sources | at least 50 | 63.292 | deg | slow_cold cm=0.5 | 63.292 | 88.746 | met |
| Phase margin of the output common-mode loop | at least 50 | 64.336 | deg | slow_cold cm=0 | 64.336 | 66.838 | met |
| Working point reached after power-down is released, no stuck state | at least 1 | 1 |  | tt cm=0 | 1 | 1 | met |
| Input noise at 100 kHz, source common mode VDD, 1 kOhm sources included | at most 60 | 46.556 | nV/rtHz | tt cm=1 | 46.556 | 46.556 | met |
| Supply current at 1.2 V, 27 C, source common mode VDD | at most 2 | 0.98416 | mA | tt cm=1 | 0.98416 | 0.98416 | met |
| Model against transistors, 0.1% settling time | at most 15 | 5.2632 | % | slow_cold | 0.6269 | 5.2632 | met |
| THD, 1.6 Vppd at 10 kHz, source common mode swept rail to rail, model | at most -70 | -81.371 | dBc | slow_cold | -85.691 | -81.371 | met (stretch) |
| Supply current with PD high | at most 1 | 0.87118 | uA | fast_hot cm=0 | 0.00012315 | 0.87118 | met |
| Current into either input pin with PD high | at most 1 | 0.82366 | uA | fast_hot cm=1 | 1.4823e-05 | 0.82366 | met |
| Output common mode against VDD/2, worst over the source common-mode sweep | at most 10 | 3.477 | mV | slow_cold | 1.7558 | 3.477 | met |
| VDS - VDSAT of the adapter sinks, source common mode 0 V | at least 30 | 206.9 | mV | fast_hot | 206.9 | 267.88 | met |
| VDS - VDSAT of the adapter sinks, source common mode VDD | at least 30 | 38.751 | mV | fast_hot | 38.751 | 122.69 | met |
| Least adapter sink current, source common mode 0 V | at least 20 | 27.024 | uA | slow_cold | 27.024 | 50.571 | met |
| Recovery to 0.2 mV of Vod after a source-CM step of VDD in 10 ns, the worse edge | at most 1000 | 411.4 | ns | fast_hot | 309.55 | 411.4 | met |
| THD, 1.6 Vppd at 10 kHz, source common mode held fixed, transistors | at most -70 | -79.494 | dBc | slow_cold cm=1 | -85.899 | -79.494 | met |
| Phase margin of the output common-mode loop, the design's own bound | at least 55 | 64.336 | deg | slow_cold cm=0 | 64.336 | 66.838 | met |
| Closed-loop differential gain at typical in gain 4, 1 kOhm sources included | at least 3.98, at most 4.02 | 3.9934 | V/V | tt cm=0.5 g4=1 | 3.9934 | 3.9935 | met |
| Closed-loop differential gain at every corner in gain 4, 1 kOhm sources included | at least 3.8, at most 4.2 | 3.8656 | V/V | fast_hot cm=0 g4=1 | 3.8656 | 4.1081 | met |
| 0.1% settling of a 0.8 Vppd output step in gain 4 | at most 250 | 234.79 | ns | slow_cold cm=0 g4=1 | 186.57 | 234.79 | met |
| Input offset sigma in gain 4, source common mode 0 V | at most 2 | 0.72694 | mV | tt g4=1, sigma of 30 samples | 0.72694 | 0.72694 | met |
| Input offset sigma in gain 4, source common mode VDD/2 | at most 2 | 0.65998 | mV | tt g4=1, sigma of 30 samples | 0.65998 | 0.65998 | met |
| Input offset sigma in gain 4, source common mode VDD | at most 3.5 | 0.73595 | mV | tt g4=1, sigma of 30 samples | 0.73595 | 0.73595 | met |
| DC CMRR in gain 4, source common mode 0 V to VDD, each of 30 samples | at least 48 | 53.888 | dB | tt g4=1 sample 11 | 53.888 | 90.668 | met |
| Closed-loop gain change in gain 4, peak to peak, source common mode 0 V to VDD | at most 0.3 | 0.019453 | % | slow_cold g4=1 | 0.0027612 | 0.019453 | met |
| Phase margin of the differential loop in gain 4 | at least 50 | 64.036 | deg | fast_hot cm=0 g4=1 | 64.036 | 70.974 | met |
| Phase margin of the input common-mode adapter loop in gain 4, 1 kOhm sources | at least 50 | 59.383 | deg | slow_cold cm=0.5 g4=1 | 59.383 | 85.072 | met |
| Phase margin of the output common-mode loop in gain 4 | at least 50 | 64.414 | deg | slow_cold cm=0 g4=1 | 64.414 | 66.293 | met |
| Phase margin of the output common-mode loop in gain 4, the design's own bound | at least 55 | 64.414 | deg | slow_cold cm=0 g4=1 | 64.414 | 66.293 | met |
| Working point reached after power-down is released in gain 4, no stuck state | at least 1 | 1 |  | tt cm=0 g4=1 | 1 | 1 | met |
| Input noise at 100 kHz in gain 4, source common mode VDD, 1 kOhm sources included | at most 60 | 44.851 | nV/rtHz | tt cm=1 g4=1 | 44.851 | 44.851 | met |
| Supply current in gain 4 at 1.2 V, 27 C, source common mode VDD | at most 2 | 1.0036 | mA | tt cm=1 g4=1 | 1.0036 | 1.0036 | met |
| Supply current with PD high and G4 high | at most 1 | 0.86657 | uA | fast_hot cm=0 g4=1 | 0.00012269 | 0.86657 | met |
| Current into either input pin with PD high and G4 high | at most 1 | 0.82452 | uA | fast_hot cm=1 g4=1 | 1.4774e-05 | 0.82452 | met |
| Output common mode against VDD/2 in gain 4, worst over the source common-mode sweep | at most 10 | 3.4368 | mV | slow_cold g4=1 | 1.7638 | 3.4368 | met |
| VDS - VDSAT of the adapter sinks in gain 4, source common mode 0 V | at least 30 | 207.32 | mV | fast_hot g4=1 | 207.32 | 266.69 | met |
| VDS - VDSAT of the adapter sinks in gain 4, source common mode VDD | at least 30 | 40.293 | mV | fast_hot g4=1 | 40.293 | 120.22 | met |
| Least adapter sink current in gain 4, source common mode 0 V | at least 20 | 28.526 | uA | slow_cold g4=1 | 28.526 | 47.899 | met |
| Recovery to 0.2 mV of Vod in gain 4 after a source-CM step of VDD in 10 ns, the worse edge | at most 1000 | 458.11 | ns | fast_hot g4=1 | 384.19 | 458.11 | met |
| THD in gain 4, 1.6 Vppd at 10 kHz, source common mode held fixed, transistors | at most -70 | -73.385 | dBc | slow_cold cm=1 g4=1 | -82.392 | -73.385 | met |
| Model against transistors in gain 4, 0.1% settling time | at most 15 | 2.4235 | % | slow_cold | 0.69357 | 2.4235 | met |
| Settling to 0.1% of the new Vod after G4 rises or falls, Vid 0.1 V, the worse edge | at most 1000 | 233.75 | ns | tt cm=0 | 159.06 | 233.75 | met |
| Gain and output CM right before and after each G4 edge, no stuck state | at least 1 | 1 |  | tt cm=0 | 1 | 1 | met |
| Model against transistors, CPU time per simulated ms of the fixed-CM full-swing record, as a ratio | at least 1000 | 8961.6 |  | tt | 8961.6 | 8961.6 | met (stretch) |

signoff/pending holds two rows. One is the project's own item at the corner crossings, which no
configuration of CI runs (doc/crossings.md, `make crossings` on the same commit): the full-swing THD at the
two hot crossings with a 1.08 V supply. Gain 4's settling at ff_hot_high_rhigh (243.9 ns) and the
design's own 55-degree bound on the output CM loop at ss_cold_low_rlow (59.1 degrees) are met there since
the nulling resistor went to 2 kOhm with Cc at 4.4 pF and the CM loop's lag capacitor to 8 pF
(doc/notes/gain-4-settling-on-the-extracted-core.md, doc/notes/cm-loop-margin-at-the-cold-low-crossing.md).
The bias block's own row is missed: a 20/4 um NMOS unit on VBN runs 8 to 14% high with its drain at VDD/2,
against the 7% that the row allows it, because the weak-inversion reference diode sits at only 0.21 to
0.34 V of VDS. Three attempts are recorded in doc/notes/bias-unit-at-half-supply.md: each one that met the
row moved the VBN copies of the other blocks, which sit at 0.05 to 0.83 V of VDS, far enough to cost
start-up or most of the output CM error's margin, so none was kept and the row stays open with the drawn
figures.

The stretch offset row at VDD/2 reads 0.71 mV. A sigma from 30 samples carries about 13% of statistical
uncertainty, and every change of the netlist deals the fixed seeds to the devices afresh.

Each drawn block has its own configuration with DRC, LVS and one row on the block alone, and the top cell
has one with its DRC, its LVS and the typical gain row on the whole amplifier extracted flat by Magic. All
of them passed DRC with no error and matched in LVS in the same runs:

| Configuration | Size | Row on the block alone | Limit | Worst | Range over the corners | Verdict |
|---|---|---|---|---|---|---|
| haarfa_gain | 200.2 x 78.6 um | Rf / (Rin + Rx) of each side, wire resistance extracted too | 2.49375 to 2.50625 | 2.4965 (fast_hot) | 2.4965 to 2.4973 | PASS |
| haarfa_input | 528.1 x 462.7 um | offset sigma of the input stage alone at the source | at most 1.41 mV | 0.77 mV (tt, cm 0.5) | 0.64 to 0.77 mV (tt, cm 0 and 0.5) | PASS |
| haarfa_fold | 155.6 x 302.9 um | differential transimpedance at O1 | at least 250 kOhm | 609 kOhm (fast_hot) | 609 to 779 kOhm | PASS |
| haarfa_out | 104.2 x 124.8 um | DC gain of one stage at OUT = VDD/2 | at least 6 V/V | 8.48 V/V (fast_hot) | 8.48 to 10.364 V/V | PASS |
| haarfa_cmfb | 122.7 x 172.3 um | output CM shift that undoes a 0.4 V a side swing, sigma of 30 samples | at most 0.96 mV | 0.349 mV (slow_cold) | 0.349 mV at each corner | PASS |
| haarfa_bias | 177.5 x 88.3 um | one 10 uA unit on VBP and on VBN, drain at VDD/2 | 9.3 to 10.7 uA | 11.43 uA (fast_hot, VBN) | 9.92 to 11.43 uA | OPEN |
| haarfa_top | 1236.2 x 517.7 um | closed-loop gain at tt, the whole amplifier extracted flat | 1.99 to 2.01 V/V | 1.9977 (cm 1) | 1.9977 to 1.9979 | PASS |

The cm_step bench of the same run printed these recoveries, the peak differential error and the output CM
excursion:

| Corner | Gain | Rising edge | Falling edge | Peak Vod error | Output CM excursion |
|---|---|---|---|---|---|
| tt | 2 | 305 ns | 351 ns | 4.1 mV | 35 mV |
| slow_cold | 2 | 272 ns | 310 ns | 2.9 mV | 48 mV |
| fast_hot | 2 | 360 ns | 411 ns | 4.2 mV | 44 mV |
| tt | 4 | 345 ns | 384 ns | 4.8 mV | 43 mV |
| slow_cold | 4 | 305 ns | 400 ns | 3.8 mV | 55 mV |
| fast_hot | 4 | 414 ns | 458 ns | 5.5 mV | 48 mV |

The six corner crossings, in both gains, are in doc/crossings.md, from `make crossings`. doc/datasheet.md
sets these figures out per parameter, with the model's parameters, the error budget of offset, CMRR and
gain, the input-pin current, the power-down currents and the area.

## Design

The gain network is one string a side, source to output: Rin, tap A, Rx, tap B, Rf. The shift resistors
carry only common-mode current, so whichever tap they hang from is the differential virtual ground. With
G4 low, S2 conducts, B is the virtual ground and the gain is Rf / (Rs + Rin + Rx) = 2. With G4 high, S4
conducts, A is the virtual ground and the gain is (Rx + Rf) / (Rs + Rin) = 4. No switch carries signal
current, and each sits at the pair-gate end of its shift resistor, where the voltage is VREF, so a small
NMOS has a low, constant on-resistance over the whole source-CM range. Gain 4 also switches one more Ie
unit in on each side, because the reverse shift through Rsh4 at source CM 0 is larger.

The main sizes, and why:

| Block | Sizes |
|---|---|
| Gain network | 2 kOhm units of 7/53.7 um, one for Rin, one for Rx and five for Rf a side, so the strings can be interdigitated |
| Shift resistors, gain 2 | Rsh2 0.33 kOhm a side, four 83 Ohm segments; with the 3.33 kOhm that tap B presents, Rsh2 + Z is 3.67 kOhm, which sets the gate pole and the shift currents |
| Shift resistors, gain 4 | Rsh4 2 kOhm a side, four 500 Ohm segments; with the 2.4 kOhm of tap A, Rsh4 + Z is 4.4 kOhm, which keeps the forward shift at source CM VDD and the reverse shift at CM 0 inside the sinks' and Ie's range, at the cost of a lower gate pole. Both sets form one interdigitated row with dummies |
| Tap switches | NMOS 40/0.13 um, four fingers, at least 0.7 V of VGS at VREF, 93 Ohm at slow_cold; their on-resistance only adds to Rsh in the common-mode path |
| Sinks | four 288/3.5 um units a side, 733 Ohm of degeneration (0.19 V at 260 uA), the most that the sinks' headroom at fast_hot allows |
| Extra currents Ie | 90 uA a side, nine units degenerated by 0.4 V, enough for the reverse shift at cm 0 with low rppd plus 20 uA; a tenth unit a side is switched in with G4 through a transmission gate on its bias line |
| Pair | four 80/1 um units a side at 45 uA, a common-centroid array with dummies |
| Tail steering | 160/1 um a side from the pair's tail into D1P and D1N, gates at VCL, 87 to 115 mV above VREF (a tap of the VREF divider behind 200 kOhm and 3 pF) |
| Error amplifier | pseudo-differential, 30 uA tail in six 40/2 um units, output mirror 50/2 um, whose small gate keeps its pole clear of the adapter's crossover in gain 4; an up boost adds 36 times the part of one sense unit's current above 7.5 uA into CTL (84 uA at most), with a second 1 uA threshold so that it carries nothing at the working point |
| Folded cascode | PMOS loads 240/2 um in strong inversion degenerated by 0.1 V, NMOS folding sinks 240/4 um |
| Output stages | NMOS driver 20/1 um, PMOS source 1000/1 um at about 210 uA, Cc 4.4 pF, nulling resistor 2 kOhm |
| Output CM loop | the whole folding current: a fast path (6/2 um on CMC) and a slow path (the folding sinks behind 1 MOhm and 8 pF), precharged from a replica for 7 us after power-down |
| Bias and G4 | IBIAS mirrored in 10 uA units; PD and G4 decoded by minimum inverters into PDN, PDB, SEL2 and SEL4 |

The output CM loop needs DC gain to hold the outputs within 10 mV of VDD/2, yet must cross over below the
differential loop. Its error amplifier has diode loads and no voltage gain of its own, so at DC the whole
folding current follows CMC, while above a few hundred kHz only the fast path, about 4% of it, is left.

A step of the source CM from 0 to VDD lifts the summing nodes by about 0.8 V within the step's 10 ns, which
the adapter cannot follow at once, so for a few tens of nanoseconds the pair gates sit far above VREF and the
pair is cut off. Two things keep that short and harmless. The error amplifier's boost slews CTL across the
sinks' gates once the gate CM is more than about 50 mV above VREF, and the tail steering takes the pair's
tail equally into both folding nodes while the gates are above VCL, so the folding stage keeps its current,
the outputs stay near VDD/2 and the output CM loop is not disturbed. The falling step leaves the pair on and
needs neither. At the working point the boost carries nothing and the steering devices a few percent of the
tail, equally on both sides.

doc/notes/ holds a short note on each design failure met on the way, and doc/design_review.rst the faults
that the reviews of the plan found, with the run that covers each.

## Layout

Every block is drawn by its own klayout.db script in layout/, from the kit's PCells, and layout/draw.py
holds the drawing primitives that they share: devices side by side in rows, each pin on a Metal2 stub to one
Metal3 track per net in the channel beside its row, tap strips under the rows and above each finger that
reaches more than 20 um from them, and the block's ports on labelled Metal4 trunks down its left edge.
Matched devices are split into equal parts and placed in common-centroid or interdigitated order:

| Block | Matching drawn |
|---|---|
| haarfa_gain | the fourteen 2 kOhm units of both strings in one row, sides interleaved about one centroid, a dummy at each end |
| haarfa_input | the pair as a 2 x 4 common-centroid array with dummies, the sinks as a 2 x 4 array, their degeneration and the two shift-resistor sets interdigitated |
| haarfa_fold | folding sinks, fast sinks, PMOS loads and both cascode pairs as halves in 2 x 2 or ABBA arrays, the load degeneration ABBA |
| haarfa_out | one stage, Cc beside the driver with the nulling resistor between IN and Cc's top plate, Cc's plate contacts on Metal5 and TopMetal1 symmetric about its centre line; the top cell places the stage twice, mirrored, so both Cc have the same plate shapes, and only the via stack down to the routing follows the mirror |
| haarfa_cmfb | the error amplifier's pair and loads as halves in ABBA order, the sense resistors and the half-supply divider as interdigitated segments |
| haarfa_bias | the VBN reference and its copies side by side |

layout/haarfa.py places the six blocks for the top cell. The signal flows left to right from the gain
network at the input pins through the core and the folded cascode to the output stages, which sit above
and below the amplifier's axis with the CMFB between them; the bias is at the left end. The blocks are
joined in two channels on Metal5, P nets above the axis and N nets below it, each pair on the same track
number, so that the pairs match in length to within 3 um (the script prints each net's length). The
whole amplifier is 1236.2 x 517.7 um (0.640 mm2), of which the six blocks take 0.370 mm2 and the core alone
0.244 mm2, so the aim of less than 0.2 mm2 is not met; doc/datasheet.md gives each block's area.

![Whole layout](layout/haarfa.png)

The rows of signoff/haarfa.toml simulate each block from its extraction with the fingers of every device
merged back into one (`make netlists`, layout/merge.py), because Magic lists each finger as a transistor of
its own and the benches ran four times slower on that. signoff still extracts every layout and matches the
merged netlist against its schematic. The two forms differ in the outer fringe capacitance, which the kit's
model divides by ng, so that each finger listed as a device of its own carries a whole single-finger
device's, as doc/notes/extracted-fingers-slow-the-benches.md sets out.

## Model

model/haarfa_model.sv is a real-number SystemVerilog model of the whole amplifier in both gains, from the
bridge's source voltages behind 1 kOhm to the two outputs, with PD and G4 as inputs. Its differential path
is the gain network, the pair-gate pole, the pair's tanh, a Miller integrator whose leak carries the output
stage's swing, the Miller zero, and the network's direct transmission to the outputs. The adapter holds the
gate common mode with its own loop bandwidth over the source-CM range that the block runs find, and the
output CM loop holds the outputs near VDD/2.

The loop is stepped exactly. At each step the tanh and the output-stage table are replaced by their
tangents at the present state, so that their slopes enter the loop's 2 x 2 matrix and their residue its
forcing, and the input is taken as a ramp over the step. The transition matrix and its integrals then
follow in closed form from Cayley-Hamilton, so a long step adds no delay to the loop. A step is split
where the tanh's argument or the output table's position would move too far within it (slewing, a large
step), and the parameters are looked up again only when the source CM has moved by an eighth of the grid
or G4 changes.

The command bench `model` (model/bench.py) takes the parameters at each corner, in both gains, from block
runs of the circuit that signoff hands it, and writes them into haarfa_params.txt in its run folder, which
the model reads at time 0:

| Block run | Deck | Parameters |
|---|---|---|
| Static transfer | bench/model_range.sp | closed-loop gain, offset, gate CM and output CM against source CM (-0.25 to 1.25 of VDD), the output stage's swing |
| First stage | bench/model_stage.sp | pair transconductance and its limiting current into the folding outputs |
| Loop gains | bench/loops.sp | DC loop gain, two poles and a zero of the differential loop T, crossovers of the adapter and CM loops, at cm 0, 0.5 and 1 |
| Closed loop | bench/model_closed.sp | the direct transmission H0 = H (1 + T) - gain T of the closed loop H, fitted as (b0 + b1 s) / (1 + a1 s + a2 s^2), at the same points |

The direct term is what made gain 4 follow the transistors: without it the model's step at VDD/2
undershot 30% less than the transistors' and ended 40 ns early, because the transistors' last lobe just
leaves the 0.1% band (doc/notes/model-gain-4-step-and-the-direct-term.md).

The bench then runs the transistors' step bench at cm 0, 0.5 and 1 in both gains and the model's step in
Icarus (0.2 ns steps), and the long records in Verilator (`--binary --timing`, 100 ns steps), built once
per run. model/haarfa_tb.sv starts every run in power-down and stops on any unknown or non-finite output.
In the run above the model's 0.1% settling read:

| Corner | Gain 2, cm 0 / 0.5 / 1, transistors and model | Worst | Gain 4, cm 0 / 0.5 / 1, transistors and model | Worst |
|---|---|---|---|---|
| tt | 173.5 / 168.2, 177.5 / 173.2, 180.7 / 176.6 ns | 3.1% | 230.5 / 229.3, 221.9 / 222.4, 189.0 / 187.7 ns | 0.7% |
| slow_cold | 176.0 / 166.7, 177.8 / 168.6, 143.9 / 139.2 ns | 5.3% | 234.8 / 229.1, 186.6 / 183.7, 203.0 / 198.6 ns | 2.4% |
| fast_hot | 173.5 / 172.4, 179.0 / 178.3, 184.2 / 184.4 ns | 0.6% | 231.8 / 233.1, 225.3 / 227.4, 189.3 / 190.2 ns | 0.9% |

The swept record (1 ms of 1.6 Vppd at 10 kHz while the source CM goes from 0 to VDD and back) read -85.7,
-81.4 and -82.1 dBc in gain 2 and -81.4, -75.9 and -79.8 dBc in gain 4 at tt, slow_cold and fast_hot. At
tt the bench also runs the swing bench's record (three periods of 1.6 Vppd at 10 kHz, source CM VDD, gain
2) on the transistors and on the model: the THD read -84.7 dBc on transistors and -85.4 dBc on the model.
That record is also the speed benchmark. Each simulator's time is its child process's CPU seconds per
simulated ms, the build left out, and the model's is taken on 1000 periods of the same stimulus so that
process start does not count. In the run above the transistors took 68.5 s per ms and the model 7.6 ms per
ms, a ratio of 8962 (the stretch row model_speed, which gates nothing). The same bench on an idle machine
read 9615. Built in Icarus at the same 100 ns step, the model took 1.85 s per ms on that record, about 24
times the transistors, so the long records run under Verilator.

The model's own tests (tests/test_model.py, in `make unit`) hold it to:

| Test | Holds |
|---|---|
| Known answer | the step of a linear loop with a direct term, against the closed form of the fitted loop, within 1 uV at 0.2 ns steps; a 10 kHz sine at 100 ns steps within 10 uV of the closed form's amplitude and phase |
| Step size | settling at 0.2 against 0.05 ns and THD of both records at 100 against 25 ns, each within 1% (THD within 0.086 dB), on the block runs of tt and of ff, 105 C, 1.08 V |
| CM grid | the same figures on half the CM grid against the bench's grid, with steps at cm 0.25 and 0.75, which the coarse loop grid interpolates |
| Simulators | the same step in Icarus and in Verilator within 1 nV |
| Parameters | a missing table, a wrong count or a missing file fails the run |
| Lint | model and testbench under `verilator --lint-only -Wall`, no warning |

The parameter sets of tt and of ff_hot_low are in tests/cases/, written by `make model-cases` from the
model bench on half the CM grid. In a run of the tests on 2026-12-26 (the model of commit f893d3b, with its
figures printed), all model figures, the step size moved no settling time by more than 0.2% and no THD by
more than 0.004 dB, and the half grid moved settling by 0.93% at worst (ff_hot_low, gain 4, cm 0.25) and
THD by 0.02 dB.

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy, and each must make its row
fail. tests/faults/make_patches.py writes the patches from the current sources.

| Fault | Patch | Caught by | Limit | In the run above |
|---|---|---|---|---|
| adapter_inputs_swapped | every input of the error amplifier exchanged, the boost's sense units included, schematic and layout | pm_adapter | at least 50 deg | -93.0 to -116.8 deg at tt and fast_hot; no crossover at slow_cold, where the loop gain is -74 to -94 dB |
| halved_cc | Cc of both output stages at about half its area (38 x 38 um, 2.2 pF), schematic and layout | pm_dm | at least 50 deg | 34.1 deg at fast_hot, cm 0; all nine runs from 34.1 to 44.4 |
| g4_decoding_inverted | the two G4 inverters in haarfa_bias give SEL2 and SEL4 the wrong sense, so G4 high selects tap B, schematic and layout | function_tt_g4 | 3.98 to 4.02 V/V | 1.9977 to 1.9979 V/V at tt over the three CMs, with G4 high |
| pair_device_crossed | one pair device of the core's array drawn on the other side | LVS of haarfa_input | match | no match |

With its inputs swapped the adapter loop feeds back with the wrong sign. The loops bench's operating point
starts from a nodeset at VREF and at tt and fast_hot lands on the balanced point, where the loop gain has
its phase turned by 180 degrees, which pm_adapter reads. At slow_cold it lands in one of the two latched
states, where the error amplifier sits at a rail and the adapter has no loop gain left, so those three runs
give no crossover and fail the row too. At tt the start-up row misses at every CM in both gains as well.
Before the patch swapped the boost's sense units too, the fault was aimed at function_tt and caught by
0.004 V/V; why that gain came out 0.7% low is traced in doc/notes/adapter-inputs-swapped-fault.md.

The halved Cc also moves the model's settling time. `make model-fault` runs the model bench and the loop
gains at tt on a copy with the patch applied (run of 2026-12-26 on commit f893d3b, every block extracted);
the product's figures are those of the run above:

| Settling at tt, model / transistors | cm 0 | cm 0.5 | cm 1 |
|---|---|---|---|
| Product, gain 2 | 168.2 / 173.5 ns | 173.2 / 177.5 ns | 176.6 / 180.7 ns |
| halved_cc, gain 2 | 241.2 / 244.4 ns | 218.3 / 219.7 ns | 221.3 / 222.8 ns |
| Product, gain 4 | 229.3 / 230.5 ns | 222.4 / 221.9 ns | 187.7 / 189.0 ns |
| halved_cc, gain 4 | 249.8 / 284.3 ns | 250.9 / 251.7 ns | 251.5 / 254.2 ns |

The same run of the faulty copy gave pm_dm of 36.6 to 39.7 degrees at tt in gain 2 and 43.3 to 47.4 in
gain 4, and pm_cm of 59.3 to 60.7 degrees. The model followed the faulty transistors within 1.3% in gain 2
and 12.1% in gain 4, where the faulty transistors' step at cm 0 settled 34 ns after the model's.

HAARFA has no synthesised logic: PD and G4 are static levels decoded by transistor inverters, so the project has
no logic bench, no OpenROAD flow and no logic fault.

## Using it

Two commands, from the project's root on a machine with ngspice 45, Icarus Verilog, Verilator 5 with a C++
compiler, KLayout with its Python module, Magic, Netgen, the IHP SG13G2 kit under PDK_ROOT and `signoff` on
the PATH (`.ci/run` installs Icarus, Verilator and g++ from the distribution where they are missing):

| Command | What it does |
|---|---|
| `make` | Draws every block, extracts it, and runs every bench once at the typical corner, then prints the table of figures |
| `make test` | Runs the project's own tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`make` exits non-zero when a row misses at typical, after printing the table. `make test` passes while
every failing item is listed in signoff/pending.

`signoff` is a tool that this project needs: it is the sign-off. It runs the benches at every corner and
with the mismatch samples, holds each figure to the specification, and runs DRC, LVS and extraction of every
drawn block and of the top cell. Only a last line of `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means
that every failing item is in signoff/pending. Its DRC runs the kit's full KLayout deck, with the wide-metal
spacing rules, and its maximal deck, so the project has no DRC script of its own. The full deck's latch-up
rule LU.b flags an N+ active region outside the N-well only when no part of it lies within 20 um of a
substrate tie, while the rule asks it of every part, so the layout scripts place the ties for that
themselves: a strip under each NMOS row and a short one above each device whose finger reaches further
(doc/notes/diode-past-the-substrate-tie.md). No check in CI holds LU.b in that form; a one-off KLayout run
of it on every part, outside the project, found no part out of reach in any block or in the top cell of
commit 79c246d (2026-12-27).

Longer runs, outside CI:

| Command | What it does |
|---|---|
| `make crossings` | step, dc, loops, startup, cm_step, swing and mode at the six corner crossings that the ranges allow, in both gains; results in doc/crossings.md |
| `make review` | The design review's runs: the pair-gate pole with the pair's operating point, the gain network's resistors, the dc samples with mismatch on the sinks only, the idle currents of the slew boost and the tail steering with the gate CM error against CTL in both gains, and source-CM steps of a tenth, a quarter and half of VDD |
| `make model-fault` | The model bench and the loop gains at tt on a copy with the halved-Cc fault; succeeds when pm_dm misses |
| `make model-cases` | The model bench at tt and at ff, 105 C, 1.08 V on half the CM grid, whose parameter files it copies into tests/cases/ for the model's own tests; run when the circuit or the parameter file changes |
| `make pictures` | Redraws the pictures of every block and of the whole layout in layout/ from the layout scripts |
| `make plots` | Redraws the datasheet's plots in doc/ from the runs of the last `make test` (matplotlib in build/venv) |

## Pins

The pins and their electrical characteristics are in doc/datasheet.md.

## Files

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit a file: haarfa_bias, haarfa_input (adapter and PMOS pair), haarfa_fold, haarfa_out, haarfa_cmfb, haarfa_gain, and the top cell haarfa |
| layout/ | One klayout.db script a block (haarfa_bias, haarfa_gain, haarfa_input, haarfa_fold, haarfa_out, haarfa_cmfb), haarfa.py for the top cell, draw.py with the primitives they share, merge.py, which merges the fingers of an extraction, and a picture of each |
| bench/ | ngspice testbenches (step, dc, loops, startup, noise, supply, cm_step, swing, mode, core, gate_pole, gain_network, boost_idle), the model's block decks (model_range.sp, model_stage.sp, model_closed.sp), the scripts that read five benches (noise_shares.py, startup_working.py, cm_step.py, swing.py, mode.py) and their measurements, measure.py |
| model/ | haarfa_model.sv, the real-number model, haarfa_tb.sv, its self-checking testbench, bench.py, the model's command bench, and fit.py, its loop-gain and direct-term fits |
| signoff/ | haarfa.toml (the amplifier, every block extracted), haarfa_top.toml (the top cell drawn and extracted whole), one configuration for each block alone (haarfa_input.toml and the five others), equal copies of the specification's locked limits, pending, blocks/ (the blocks' corners and the extraction for `make netlists`) and crossings/ for `make crossings` |
| review/ | sink_mismatch.py, the run with mismatch on the sinks only |
| tests/ | Known-answer tests of the measurement code on stand-in netlists and of the finger merge, the model's own tests (known answer, step size, CM grid, both simulators, lint) on parameter sets written by `make model-cases` (tests/cases/), and the planted faults (tests/faults/) |
| doc/ | datasheet.md with its plots (made by plots.py), design_review.rst, crossings.md, and notes/ on each design failure met |

The benches feed the inputs through 1 kOhm per side with 2 ns edges, load each output with 2 pF, take
IBIAS from its own source, set the source common mode as cm times VDD and drive G4 from a parameter g4
(0 by default, 1 for the gain-4 rows). cm_step moves the source common mode itself with 10 ns edges, swing
drives a 10 kHz sine, and mode toggles G4 with 2 ns edges at Vid 0.1 V. The block schematics carry
no wire loads, because every row simulates each block from its extracted layout. The top cell's wires
between the blocks are estimated in spice/haarfa.spice at 0.06 fF/um of the lengths that layout/haarfa.py
prints. Benches read the sink and tail currents through replicas of the kit devices at the core's node
voltages, because the extracted devices carry no names.
