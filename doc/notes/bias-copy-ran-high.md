# Bias copy of IBIAS ran 17% high

Seen in the first top-level .op at tt (schematic). The NMOS that copies IBIAS into the PMOS reference diode sat at 0.79 V of VDS against 0.28 V on the reference diode, and in weak inversion at L = 4 um that gave 11.7 uA for 10 uA. Every VBP current followed: the pair tail carried 70 uA, the folding loads 67 uA, and the output CM loop ran out of range with the outputs at 0.51 V.

Fix: a stacked diode on top of the reference puts the IBIAS pin one VGS above VBN, and that node is the gate of a cascode over each NMOS copy that feeds a PMOS diode (XNPK, XNPCK in haarfa_bias). The copies now sit at the reference's VDS, the tail reads 59.9 uA at tt and the output CM is within 3 mV of VDD/2 (startup bench, tt).
