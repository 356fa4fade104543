# Folding cascodes in triode at fast_hot

Seen in the first full signoff run (schematic). At fast_hot the output drivers (24/0.5 um) needed only 0.30 V of gate voltage, so O1 sat at 0.30 V with the folding node at 0.16 V. The NMOS cascodes and folding sinks ran in triode, the differential loop gain fell to 40 dB and the gain changed by 0.59% over the common-mode sweep, against 0.3%.

Fix: the output driver is now 20/1 um in strong inversion, which holds O1 near 0.41 V at fast_hot and 0.5 V at tt, and the NMOS cascode line sits 0.25 V above its diode instead of 0.2 V. Every folding device is saturated at fast_hot and the gain change is within the limit at every corner. The output pole moved down with gm2 (1.2 mS at fast_hot) and the differential phase margin stayed above 60 degrees.
