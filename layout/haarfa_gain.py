# HAARFA gain network haarfa_gain: both strings interdigitated in one row of rppd units
import sys

from draw import Block

UNIT = dict(w=7, l=53.7)

PORTS = "VSS INP INN AP AN BP BN OUTP OUTN".split()

# each string from the source end: Rin, Rx, then the five Rf units
STRINGS = {
    "P": ["INP", "AP", "BP", "RFP1", "RFP2", "RFP3", "RFP4", "OUTN"],
    "N": ["INN", "AN", "BN", "RFN1", "RFN2", "RFN3", "RFN4", "OUTP"],
}

# slot of each unit along its string. The sides share a centroid to 1/7 slot and the Rf units of a side sit
# on the centroid of its Rin and Rx to 0.1 slot. The units' own via stacks scale with the string, so the
# track lengths are balanced as well: about 25 Ohm of extra track on Rin + Rx moved the ratio by 0.25%.
SLOTS = {
    "P": [3, 10, 12, 8, 7, 0, 5],
    "N": [2, 11, 13, 6, 9, 1, 4],
}


def order():
    units = {}
    for side, slots in SLOTS.items():
        nets = STRINGS[side]
        for k, slot in enumerate(slots):
            # every other unit turned over, so that each string node stays in one channel
            ends = (nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k])
            units[slot] = ends
    return [units[slot] for slot in sorted(units)]


def build(path):
    block = Block("haarfa_gain", PORTS)

    def network(r):
        r.resistor(UNIT["w"], UNIT["l"], ("VSS", "VSS"))
        for ends in order():
            r.resistor(UNIT["w"], UNIT["l"], ends)
        r.resistor(UNIT["w"], UNIT["l"], ("VSS", "VSS"))

    block.row(network, "n")
    block.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/haarfa_gain.gds")
