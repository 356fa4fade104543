# Gain flatness at 0.31% at fast_hot

Seen in the dc bench at fast_hot (schematic): the gain rose smoothly from 1.912 at cm 0 to 1.918 at VDD, 0.31 to 0.33% against 0.3.

First attempt: Rin was widened four times in area, on the guess that the shift current of up to 0.23 mA heated it. The figure did not move (0.3127% before and after), so the guess was wrong, and Rin went back to its first size.

Cause: the differential loop gain was only 46.6 dB at cm 0 and 50.6 dB at cm 1 at fast_hot. The first-stage outputs sit lowest at fast_hot (0.40 V at cm 0), which left the folding sinks 19 mV above VDSAT and the NMOS cascodes 45 mV, so their output resistance, and with it the gain, fell with the source CM.

Fix: the folding sinks went from 120/4 to 240/4 um and the NMOS cascodes from 24/0.5 to 48/0.5 um (with the VBNC diode scaled), which lowers both VDSATs at 105 C. Gain flatness reads 0.15 to 0.22% at fast_hot since then.
