# The swapped error-amplifier inputs of the planted fault

The planted fault adapter_inputs_swapped once exchanged only the gates of the error amplifier's four main devices and left the slew boost's sense units as they were. function_tt caught it by 0.004 V/V (1.9857 against 1.99), and nobody had traced why the faulty loop ended where it did. A designer who swaps the amplifier's inputs swaps all of them, so the patch now moves every gate on GP or GN to VREF and every gate on VREF to the pair gates: XPA1 and XPA2 sense VREF, XPA3 and XPA4 sense GP and GN, the boost's half units XPA6 and XPA7 sense VREF, and its VREF-side unit XPA5 senses GP (a single device can only take one of the two gates).

Runs of the patched copy at tt, both gains, `signoff sim` on 2026-12-26 (every block extracted):

| Bench | Gain 2 | Gain 4 |
|---|---|---|
| loops | pm_adapter -113.2 to -116.8 deg, the adapter loop's phase +63 to +67 deg at its 2.5 to 3.3 MHz crossover | pm_adapter -115.0 to -118.4 deg |
| dc | vos 0.00015 mV, sinks 37 uA at cm 0 and 256 uA at cm 1, as in the product | the same |
| startup | working 0 at every CM: gate CM 295 mV below VREF at cm 0 (sinks 118 uA), 630 and 813 mV above it at cm 0.5 and 1 (sinks 0.8 uA) | working 0, gate CM 169 mV below VREF at cm 0, 670 and 813 mV above it at cm 0.5 and 1 |
| step, operating point by source stepping | gain 1.9855 to 1.9868, settling 516 to 523 ns | gain 3.9505 to 3.9573, settling 1017 to 1022 ns |

With its inputs swapped the adapter loop feeds back with the wrong sign, and it has two stable states, the two rails of the error amplifier. With the gates above VREF, XPA3 and XPA4 turn off, the mirror pulls ERR down, the sinks turn off and the gates rise to the summing nodes. With the gates below VREF, XPA3 and XPA4 take the tail, ERR rises, and the sinks pull the gates lower until they sit in triode. The balanced point between them still exists, so the DC and AC benches, whose operating point starts from a nodeset at VREF, find it, and there the loop gain has the wrong sign.

The step bench of the old deck had no nodeset; its operating point fell back to source stepping and landed in the low state, with the gate CM at 0.156 V and CTL at 1.04 V (a transient run with the gate CM, CTL and VCL saved, tt, cm 0.5). The pair still works with its gates that low, so the gain came out nearly right. Its 0.7% deficit puts the differential loop gain near 140 against 990 in the product, and the crossover came down with it, which is why the step took 520 ns. That deficit, and so function_tt's narrow miss, depended on which state the operating point found.

Fix: the fault is aimed at pm_adapter, which reads the inverted loop directly at the balanced point, -113 to -118 degrees against at least 50. The loops bench is also the shortest of the amplifier's benches. The startup row misses too, at every CM in both gains.
