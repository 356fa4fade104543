# Gate CM error of the adapter at 105 C

Seen in `make crossings` (extracted core): at ff, 105 C, 1.08 V and cm 0 the gate CM sat 15.7 mV below VREF, against the 15 mV of the start-up test, and 10.4 mV below at fast_hot.

Cause: at cm 0 and 105 C the sinks carry only 40 to 50 uA, so CTL (joined to ERR) sits near 0.07 V. There the error amplifier's output mirror device (40/2 um) is in triode and carries less than its diode, which the input pair must make up with a gate CM error. At cm 1 the opposite holds: ERR sits near 0.42 V, far above the diode's VDS, and the output device carries more, so the error turns positive.

Attempts, each read with the startup bench at the hot corners (schematic core):

| Mirror devices | cm 0 | cm 1 |
|---|---|---|
| 40/2 um (first cut) | -15.7 mV | +11.7 mV |
| 80/1 um | -8.3 mV | +24.4 mV |
| 160/2 um | -4.5 mV | +26.8 mV |
| 80/4, 120/4, 160/4 um | -14.6, -11.5, -9.0 mV | +11.2, +14.6, +17.8 mV |
| 100/4 um (kept) | -12.9 mV | +13.0 mV |

A wide device keeps its gain at low ERR, but in weak inversion its current follows the drain voltage more steeply, so the sum of the two errors stays near 25 mV. The 100/4 um mirror centres them. The worst over the three corners and six crossings is 13.0 mV, inside 15 mV, which leaves little margin, and a gain stage after the mirror would be the next step if the range must grow.
