# Error amplifier ran out of output range

Seen at tt, cm 0, in the first cut (schematic). The first error amplifier had NMOS inputs on the pair gates and on VREF with a common tail. At cm 0 the sinks need only about 40 uA, so CTL settled at 0.16 V while the tail node sat at 0.15 V. The output devices were in triode, the adapter loop lost its gain and the gate CM stood 73 mV below VREF.

Fix: the error amplifier now has PMOS inputs with an NMOS mirror load, so its output can swing down to about 0.1 V. It also meets the start-up rule without extra parts, because gates above the input range turn the gate-side devices off and the VREF side then drives CTL up, towards more shift.

A second case followed at fast_hot, cm 0. The wide sinks there carry 65 uA at only 60 mV of VGS, and the strong-inversion NMOS mirror (4/4 um) held CTL at 0.1 V, so the gate CM stood 43 mV low. The mirror is now 40/2 um in weak inversion and pulls CTL lower; the startup bench reads the gate CM 8 mV below VREF there.
