# HAARFA

HAARFA is a fully differential amplifier for IHP SG13G2 that drives the on-chip SAR ADC of a bridge-sensor
interface at a closed-loop gain of 2 V/V from a 1.2 V supply. Its input common-mode range is rail to rail
with a single PMOS input pair: an input common-mode adapter sinks a controlled current through a matched
rppd shift resistor on each side, which holds the pair gates at a fixed VREF of 0.38 V while the source
common mode moves from 0 V to VDD, and leaves the differential signal unchanged. The technique is that of
Duque-Carrillo et al., "1-V Rail-to-Rail Operational Amplifiers in Standard CMOS Technology", Section III.

```
          Rs 1k         Rin             Rsh
 INP ──/\/\── pin ──/\/\── SUMP ──/\/\── GP ──┐
                             │   top    sink  │  PMOS     folded     class-A
                             │ source   + Ie  ├─ pair ──▶ cascode ──▶ Miller ×2 ──▶ OUTP, OUTN
 INN ──/\/\── pin ──/\/\── SUMN ──/\/\── GN ──┘              ▲ CMC            │   (2 pF each)
                     Rf: OUTN to SUMP, OUTP to SUMN           └── CMFB ◀──────┘
 error amplifier: (GP + GN)/2 against VREF, output ERR = CTL, drives the sinks and, through a replica,
 the top sources; bias: IBIAS 10 uA and PD, bias lines to every block
```

## Results

Every figure below comes from the schematic (no layout is extracted yet), from the last `make test` run of
2026-12-24 with signoff 1.6c at the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, rppd and MIM
high) and fast_hot (ff, 1.32 V, 105 C, rppd and MIM low), cm being the source common mode as a fraction
of VDD. The offset and CMRR rows are 30 fixed-seed mismatch samples at tt. The verdict of that run was
SIGNOFF OPEN: the rows that miss (noise, start-up and power-down supply current at fast_hot) and the
model rows that are not built yet are listed, with their reasons, in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop differential gain at typical, 1 kOhm sources included | at least 1.99, at most 2.01 | 1.9933 | V/V | tt cm=0 | 1.9933 | 1.994 | met on the schematic |
| Closed-loop differential gain at every corner, 1 kOhm sources included | at least 1.9, at most 2.1 | 1.9162 | V/V | fast_hot cm=0 | 1.9162 | 2.0629 | met on the schematic |
| 0.1% settling of a 0.8 Vppd output step | at most 250 | 212.47 | ns | slow_cold cm=0.5 | 170.22 | 212.47 | met on the schematic |
| Input offset sigma, source common mode 0 V | at most 2 | 1.3086 | mV | tt, sigma of 30 samples | 1.3086 | 1.3086 | met on the schematic |
| Input offset sigma, source common mode VDD/2 | at most 2 | 1.4079 | mV | tt, sigma of 30 samples | 1.4079 | 1.4079 | met on the schematic |
| Input offset sigma, source common mode VDD | at most 3.5 | 1.7645 | mV | tt, sigma of 30 samples | 1.7645 | 1.7645 | met on the schematic |
| Input offset sigma at VDD/2, stretch | at most 1 | 1.4079 | mV | tt, sigma of 30 samples | 1.4079 | 1.4079 | missed on the schematic (stretch) |
| DC CMRR, source common mode 0 V to VDD, each of 30 samples | at least 48 | 53.031 | dB | tt sample 28 | 53.031 | 83.322 | met on the schematic |
| Closed-loop gain change, peak to peak, source common mode 0 V to VDD | at most 0.3 | 0.18298 | % | fast_hot | 0.014774 | 0.18298 | met on the schematic |
| Phase margin of the differential loop | at least 50 | 58.891 | deg | slow_cold cm=0 | 58.891 | 68.099 | met on the schematic |
| Phase margin of the input common-mode adapter loop, 1 kOhm sources | at least 50 | 64.48 | deg | slow_cold cm=0.5 | 64.48 | 85.167 | met on the schematic |
| Phase margin of the output common-mode loop | at least 50 | 50.694 | deg | fast_hot cm=0 | 50.694 | 55.05 | met on the schematic |
| Working point reached after power-down is released, no stuck state | at least 1 | 0 |  | fast_hot cm=0 | 0 | 1 | missed on the schematic |
| Input noise at 100 kHz, source common mode VDD, 1 kOhm sources included | at most 60 | 82.829 | nV/rtHz | tt cm=1 | 82.829 | 82.829 | missed on the schematic |
| Supply current at 1.2 V, 27 C, source common mode VDD | at most 2 | 1.4483 | mA | tt cm=1 | 1.4483 | 1.4483 | met on the schematic |
| Model against transistors, 0.1% settling time | at most 15 |  | % |  |  |  | not measured |
| THD, 1.6 Vppd at 10 kHz, source common mode swept rail to rail, model | at most -70 |  | dBc |  |  |  | not measured (stretch) |
| Supply current with PD high | at most 1 | 3.0665 | uA | fast_hot cm=0 | 0.00055271 | 3.0665 | missed on the schematic |
| Current into either input pin with PD high | at most 1 | 0.88226 | uA | fast_hot cm=1 | 0.00012269 | 0.88226 | met on the schematic |
| Start-up from power-down at tt and slow_cold | at least 1 | 1 |  | tt cm=0 | 1 | 1 | met on the schematic |
| Supply current with PD high at tt and slow_cold | at most 1 | 0.049039 | uA | tt cm=0 | 0.00055271 | 0.049039 | met on the schematic |

The noise bench prints each device's share. At tt and cm 1 the sink degeneration resistors (31 nV/rtHz
each), the top sources (28 each) and the folding PMOS loads (23 each) lead. The last three rows are the
project's own, from the power-down case of the design review.

## Using it

Two commands, from the project's root on a machine with ngspice 45, the IHP SG13G2 kit under PDK_ROOT
and `signoff` on the PATH:

| Command | What it does |
|---|---|
| `make` | Runs every bench once at the typical corner and prints the table of figures |
| `make test` | Runs the project's own tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`make` exits non-zero while a row misses at typical, which today is the noise row, after printing the
table. `make test` passes while every failing item is listed in signoff/pending.

`signoff` is a tool that this project needs: it is the sign-off, it runs the benches at every corner and
with the mismatch samples, and it holds each figure to the specification. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is in signoff/pending.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V analog supply (1.08 to 1.32 V) and ground |
| INP, INN | input | Signal inputs, driven through 1 kOhm per side; OUTP - OUTN = 2 (INP - INN) |
| OUTP, OUTN | output | Outputs to the ADC, common mode at VDD/2, 2 pF each |
| IBIAS | input | 10 uA reference current into the chip, sunk by an NMOS diode |
| PD | input | Power-down, active high, CMOS level |

## Files

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit a file: haarfa_bias, haarfa_input (adapter and PMOS pair), haarfa_fold, haarfa_out, haarfa_cmfb, haarfa_gain, and the top cell haarfa |
| bench/ | ngspice testbenches: step, dc, loops, startup, noise, supply, and noise_shares.py, which prints each device's share of the noise |
| signoff/ | haarfa.toml (the configuration), haarfa.limits.toml (the specification's locked limits, an equal copy) and pending |
| tests/ | Known-answer tests of the benches' measurements on stand-in netlists (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | design_review.rst and notes/ on each design failure met |

The benches feed the inputs through 1 kOhm per side with 2 ns edges, load each output with 2 pF, take
IBIAS from its own source and set the source common mode as cm times VDD. Every schematic carries its
estimated wire loads as explicit capacitors.
