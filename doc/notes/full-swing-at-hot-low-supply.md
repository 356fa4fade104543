# Full-swing THD at 105 C and 1.08 V

Seen in `make crossings` (2026-12-25, extracted core): the swing bench read -64.1 dBc at ff, 105 C, 1.08 V and -64.2 dBc at fs, 105 C, 1.08 V, both at source CM VDD, against -70 dBc. Every other crossing and the three corners read -80.3 dBc or better.

Cause: at 1.08 V the 1.6 Vppd output swings from 0.14 to 0.94 V. On the negative peak the driver (20/1 um) sinks the class-A current and the string's current at 0.14 V of VDS, which is in triode at 105 C, so O1 must rise to 0.58 V. That is near the PMOS cascode's limit, whose source sits at 0.76 V. On the positive peak O1 falls to 0.37 V, near the NMOS cascode's limit above the folding node at 0.21 V. The first-stage output has little room on either side.

Attempts, each one swing run at ff, 105 C, 1.08 V, source CM VDD, with the output stage or bias changed in the netlist of that run (2026-12-25):

| Change | THD | O1 range |
|---|---|---|
| None (product) | -64.1 dBc | 0.367 to 0.582 V |
| Driver 25/1 um | -66.1 dBc | 0.338 to 0.515 V |
| Driver 30/1 um | -67.1 dBc | 0.316 to 0.469 V |
| Driver 40/1 um | -67.2 dBc | 0.284 to 0.410 V |
| Class-A source 800/1 um (less current) | -65.0 dBc | 0.331 to 0.532 V |
| Class-A source 700/1 um | -64.5 dBc | 0.308 to 0.505 V |
| Class-A source 800/1 um and driver 30/1 um | -65.5 dBc | 0.285 to 0.434 V |
| Source switch 400/0.5 um (more current) | -63.2 dBc | 0.383 to 0.608 V |
| Driver 30/1 um, NMOS cascode line 21 kOhm (folding node at 0.17 V) | -65.0 dBc | 0.317 to 0.472 V |
| Driver 25/1 um, NMOS cascode line 21 kOhm | -63.7 dBc | 0.339 to 0.518 V |

A wider driver narrows the O1 swing but moves it down onto the NMOS cascode, and a lower folding node takes the headroom from the folding sinks instead, so no sizing of these devices reaches -70 dBc. None was adopted, because each changes the working point at every corner. The case stays open in signoff/pending. The next step is an output stage whose source current follows the signal (class AB), which the plan names as the costlier remedy.
