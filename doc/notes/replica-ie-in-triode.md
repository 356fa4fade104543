# Replica of Ie in triode

Seen in the first .op at tt (schematic). The replica that sets the top sources to I_sink - Ie had its one-unit Ie PMOS draining into the top-source diode node TG at 0.84 V, only 80 mV below its own source, so it ran in triode at 7.9 uA instead of 10 uA. The top sources then delivered 95 uA for 70 uA of I_sink - Ie, and the extra 25 uA entered each summing node. The sink replica, at 0.75 V of VDS against 0.31 V on the sinks, also ran 6.5% high.

Fix: the sink replica and the Ie replica now meet at a node RX under a PMOS cascode whose gate is at VSS (XPRK). RX sits one VSG above ground, near the pair-gate level, so both replicas see the VDS of the devices they copy. When I_sink falls below Ie, RX rises, the cascode turns off and so do the top sources, as intended.
