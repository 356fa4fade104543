# Gain ratio pulled low by track resistance

Seen in the first extraction of haarfa_gain with wire resistance (parasitics "rc"). The ratio Rf/(Rin + Rx) read 2.4952 and 2.4937 on the two sides at tt and 2.4931 at fast_hot, against exactly 2.5 with capacitance only and a row limit of 2.49375. The tracks and via stacks added 20 to 60 Ohm to every string node. The via stacks at the unit ends grow with the number of units, so they scale with each string and cancel in the ratio. The Metal3 tracks do not, and in that placement Rin sat five slots from the port trunks on the left while the last Rf unit sat at the first slot. Rin + Rx (4 kOhm) then carried about 25 Ohm more track than its share of the Rf string's.

Fix: the slots of both strings were chosen again so that each string's track length, counted from the trunk for INP, INN, OUTP and OUTN and between the pins for the other nodes, is 0.4 times that of its Rf units (the 4 to 10 kOhm proportion). The common centroid of the sides (1/7 slot) and the Rf units' centroid on that of Rin and Rx (0.1 slot) were kept. The extracted ratio now reads 2.4966 to 2.4973 at the three corners. The 0.11 to 0.14% that is left was not traced further.
